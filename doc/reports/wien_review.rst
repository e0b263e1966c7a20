Design review runs of wien_osc
==============================

This report was written by `make review` at commit 71019f8, on the schematic
netlist/wien_osc.spice, at the rows of calib/wien_osc.csv (made at commit 1d3799b).

1 VCM
-----

The loop bench on the real VCM and with VCM held by an ideal source at its operating point is listed below.

::

    tt       real   Wien  50  TRIM_GAIN 10  least L 0.9095  greatest L 1.1823  f0 26.330 kHz
    tt       ideal  Wien  50  TRIM_GAIN 10  least L 0.9083  greatest L 1.1896  f0 26.353 kHz
    ff_hot   real   Wien 115  TRIM_GAIN 28  least L 0.7997  greatest L 1.3091  f0 27.345 kHz
    ff_hot   ideal  Wien 115  TRIM_GAIN 28  least L 0.7938  greatest L 1.3264  f0 27.273 kHz

2 Wien range
------------

The zero-phase frequency at the first and the last Wien code, at the tt TRIM_GAIN code and mid VCTRL, is listed below.

::

    ss_cold  code   0 31.520 kHz, code 127 9.073 kHz
    ff_hot   code   0 89.700 kHz, code 127 24.916 kHz

3 Start-up at ss_cold
---------------------

The osc bench at ss_cold with the step at 16 ms and the end at 20 ms is listed below.
OUT and INN are the means over the last 16 periods before the step, less VCM.

::

    ss_cold  t90 3.284 ms  amplitude 0.507 V, spread 0.02%  OUT +17.7 mV  INN -5.54 mV  IDD 0.237 uA  step ratio 1.169

4 Trim bench
------------

The trim bench's short form (3.59 ms) and a run of 40 ms, each measured over its last 50 periods, are listed below.
The corner of least calibrated loop gain is ss_cold_fast_rc.

::

    ss_cold          short 25.1326 kHz  long 25.1384 kHz  -0.023%
    ss_cold_fast_rc  short 25.0170 kHz  long 25.0303 kHz  -0.053%
    tt               short 24.8457 kHz  long 24.8463 kHz  -0.003%

5 Crossings
-----------

The calibrator and then the trim bench's short form at corners that cross the specification's are listed below.

::

    ss_cold_high         Wien   6  TRIM_GAIN  6  VCTRL 0.81 V  least L 0.8893  greatest L 1.2009  24.774 kHz  ok  holds
    ss_hot_low           Wien 118  TRIM_GAIN 15  VCTRL 0.81 V  least L 0.9354  greatest L 1.1714  25.005 kHz  ok  holds
    ff_cold_high         Wien   6  TRIM_GAIN  8  VCTRL 0.81 V  least L 0.8990  greatest L 1.2082  24.705 kHz  ok  holds
    ff_hot_low_slow_rc   Wien  36  TRIM_GAIN 12  VCTRL 0.99 V  least L 0.8656  greatest L 1.2353  24.989 kHz  ok  holds
    sf_tt                Wien  49  TRIM_GAIN 11  VCTRL 0.81 V  least L 0.9165  greatest L 1.1916  24.913 kHz  ok  holds
    fs_tt                Wien  49  TRIM_GAIN 10  VCTRL 0.81 V  least L 0.9118  greatest L 1.1874  25.089 kHz  ok  holds

6 Supply step
------------

The calibrator and then the osc bench, with its step to 1.08 V, at review corners at 1.32 V are listed below.
The step ratio must be 0.5 or more, as in the row supply_step.

::

    fs_hot_split   Wien  86  TRIM_GAIN 12  VCTRL 1.08 V  ok  t90 1.3 ms  settled 1.34 ms  amplitude 0.629 V  OUT -7.699 mV  step ratio 0.754
    ss_cold_high   Wien   6  TRIM_GAIN  6  VCTRL 0.81 V  ok  t90 2.127 ms  settled 2.368 ms  amplitude 0.587 V  OUT 10.28 mV  step ratio 0.841
    ff_cold_high   Wien   6  TRIM_GAIN  8  VCTRL 0.81 V  ok  t90 1.927 ms  settled 2.168 ms  amplitude 0.586 V  OUT 6.353 mV  step ratio 0.789

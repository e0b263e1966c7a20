Design review runs of wien_osc
==============================

This report was written by `make review` at commit 149fdd3, on the schematic
netlist/wien_osc.spice, at the rows of calib/wien_osc.csv (made at commit 2135d4d).

1 VCM
-----

The loop bench on the real VCM and with VCM held by an ideal source at its operating point is listed below.

::

    tt       real   Wien  50  TRIM_GAIN 11  least L 0.9176  greatest L 1.1860  f0 26.055 kHz
    tt       ideal  Wien  50  TRIM_GAIN 11  least L 0.9166  greatest L 1.1935  f0 26.056 kHz
    ff_hot   real   Wien 118  TRIM_GAIN 28  least L 0.8022  greatest L 1.2934  f0 26.401 kHz
    ff_hot   ideal  Wien 118  TRIM_GAIN 28  least L 0.7961  greatest L 1.3101  f0 26.313 kHz

2 Wien range
------------

The zero-phase frequency at the first and the last Wien code, at the tt TRIM_GAIN code and mid VCTRL, is listed below.

::

    ss_cold  code   0 31.597 kHz, code 127 9.333 kHz
    ff_hot   code   0 89.001 kHz, code 127 24.613 kHz

3 Start-up at ss_cold
---------------------

The osc bench at ss_cold with the step at 16 ms and the end at 20 ms is listed below.
OUT and INN are the means over the last 16 periods before the step, less VCM.

::

    ss_cold  t90 11.186 ms  amplitude 0.366 V, spread 0.20%  OUT -186.0 mV  INN -0.45 mV  IDD 0.243 uA  step ratio 1.526

4 Trim bench
------------

The trim bench's short form (9.59 ms) and a run of 40 ms, each measured over its last 100 periods, are listed below.
The corner of least calibrated loop gain is tt.

::

    ss_cold          short 25.0686 kHz  long 25.0686 kHz  -0.000%
    tt               short 24.8388 kHz  long 24.8456 kHz  -0.027%

5 Crossings
-----------

The calibrator and then the trim bench's short form at corners that cross the specification's are listed below.

::

    ss_cold_high         Wien   5  TRIM_GAIN  7  VCTRL 0.81 V  least L 0.8998  greatest L 1.2080  24.932 kHz  ok  holds
    ss_hot_low           Wien 119  TRIM_GAIN 15  VCTRL 0.81 V  least L 0.9310  greatest L 1.1589  25.015 kHz  ok  holds
    ff_cold_high         Wien   4  TRIM_GAIN  8  VCTRL 0.72 V  least L 0.8983  greatest L 1.1978  24.981 kHz  ok  holds
    ff_hot_low_slow_rc   Wien  35  TRIM_GAIN 12  VCTRL 0.90 V  least L 0.8688  greatest L 1.2271  24.797 kHz  ok  holds
    sf_tt                Wien  50  TRIM_GAIN 11  VCTRL 0.81 V  least L 0.9148  greatest L 1.1813  24.995 kHz  ok  holds
    fs_tt                Wien  49  TRIM_GAIN 11  VCTRL 0.81 V  least L 0.9203  greatest L 1.1918  24.982 kHz  ok  holds

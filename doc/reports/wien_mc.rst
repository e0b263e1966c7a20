Monte Carlo samples of wien_osc
===============================

This report was written by `make mc SAMPLES=40` at commit 82c880c. Each of 40 samples ran at tt
with the kit's mismatch sections and its own fixed seed, on the schematic netlist/wien_osc.spice.
The untrimmed f0 is the zero-phase frequency at Wien code 49 (the code of the nominal tt
corner), the TRIM_GAIN code is the margin rule's at the Wien code nearest 25 kHz, and the supply
current and start-up time come from the osc bench at those codes.

1 Summary
---------

The least, mean, greatest and standard deviation of each figure are listed below.

============================  ==========  ==========  ==========  ==========
figure                        least       mean        greatest    sigma
============================  ==========  ==========  ==========  ==========
tap1_v                        0.29459     0.29739     0.29943     0.001201
tap2_v                        0.5933      0.59717     0.59882     0.001008
tap3_v                        0.89905     0.89988     0.90101     0.0005147
f0_untrimmed_khz              24.262      24.803      25.459      0.2734
wien_code                     41          47.632      50          2.696
gain_code                     10          10.974      11          0.1622
gain_low                      0.91466     0.91862     0.92237     0.001711
gain_high                     1.1804      1.1869      1.1904      0.002181
vctrl_v                       0.81        0.81        0.81        0
t90_ms                        5.188       6.4213      10.602      1.308
idd_ua                        0.41594     0.52046     0.6077      0.04131
============================  ==========  ==========  ==========  ==========

2 Samples
---------

Each sample's figures are listed below.

::

    seed  tap1 V  VCM V   f0 kHz  Wien  gain  least L  greatest L  VCTRL V  t90 ms  IDD uA
    1     0.2994  0.5984   24.58    48    11  0.9168   1.1855      0.810     6.288  0.4822
    2     0.2982  0.5984   24.74    48    11  0.9212   1.1896      0.810     6.219  0.5084
    3     0.2985  0.5979   24.88    49    11  0.9175   1.1876      0.810     9.690  0.5418
    4     0.2968  0.5971   25.05    49    11  0.9188   1.1896      0.810     9.575  0.5677
    5     0.2977  0.5966   24.89    49    11  0.9199   1.1895      0.810     5.907  0.5225
    6     0.2946  0.5933   25.46    50    10  0.9153   1.1804      0.810     5.188  0.5847
    7     0.2979  0.5976   24.79    48    11  0.9173   1.1854      0.810     6.286  0.5254
    8     0.2962  0.5965   24.62    48    11  0.9172   1.1849      0.810     6.166  0.4732
    9     0.2963  0.5958   24.69    48    11  0.9165   1.1859      0.810     6.213  0.5420
    10    0.2969  0.5966   24.81    48    11  0.9178   1.1862      0.810     6.329  0.5054
    11    0.2971  0.5961   24.85    49    11  0.9174   1.1873      0.810    10.019  0.5576
    12    0.2994  0.5970   24.61    48    11  0.9169   1.1855      0.810     6.105  0.5211
    13    failed: sample 13 failed: wave: the amplitude never settles: the last 25 periods spread from 0.420996 to 0.469273, 5.444% about their mean 0.445234, more than 5%
    14    0.2984  0.5981   24.73    48    11  0.9180   1.1857      0.810     5.683  0.5403
    15    0.2973  0.5971   24.57    48    11  0.9190   1.1876      0.810     5.937  0.4936
    16    0.2984  0.5976   24.56    48    11  0.9193   1.1888      0.810     6.157  0.4933
    17    0.2962  0.5968   24.96    49    11  0.9217   1.1899      0.810     5.561  0.5490
    18    0.2990  0.5982   24.26    41    11  0.9204   1.1842      0.810    10.602  0.4159
    19    0.2989  0.5972   24.32    41    11  0.9147   1.1830      0.810     7.132  0.4700
    20    0.2980  0.5970   25.03    49    11  0.9183   1.1883      0.810     5.471  0.5499
    21    0.2982  0.5973   24.64    48    11  0.9168   1.1855      0.810     6.378  0.5358
    22    0.2988  0.5987   24.87    49    11  0.9201   1.1889      0.810     6.306  0.5158
    23    0.2983  0.5982   24.74    48    11  0.9199   1.1882      0.810     6.069  0.5048
    24    0.2965  0.5980   25.10    49    11  0.9189   1.1871      0.810     5.526  0.5389
    25    0.2961  0.5974   25.20    50    11  0.9204   1.1904      0.810     5.670  0.6077
    26    failed: sample 26 failed: wave: the amplitude never settles: the last 25 periods spread from 0.422874 to 0.471517, 6.198% about their mean 0.450818, more than 5%
    27    0.2966  0.5965   24.93    49    11  0.9191   1.1885      0.810     5.851  0.5426
    28    0.2971  0.5988   24.91    49    11  0.9187   1.1878      0.810     6.135  0.5498
    29    0.2961  0.5969   24.46    41    11  0.9174   1.1850      0.810     6.700  0.4578
    30    0.2974  0.5967   24.83    49    11  0.9184   1.1851      0.810     5.938  0.5213
    31    0.2991  0.5978   24.67    48    11  0.9192   1.1861      0.810     5.542  0.4807
    32    0.2978  0.5974   24.38    41    11  0.9159   1.1845      0.810     6.589  0.4732
    33    0.2976  0.5977   25.19    50    11  0.9224   1.1893      0.810     5.377  0.5571
    34    0.2966  0.5959   25.14    49    11  0.9192   1.1898      0.810     5.400  0.6028
    35    0.2969  0.5983   24.77    48    11  0.9196   1.1867      0.810     6.386  0.4877
    36    0.2952  0.5967   24.74    48    11  0.9198   1.1889      0.810     5.914  0.5306
    37    0.2954  0.5965   24.77    48    11  0.9205   1.1883      0.810     6.032  0.4902
    38    0.2964  0.5965   25.11    49    11  0.9199   1.1855      0.810     5.351  0.5198
    39    0.2982  0.5970   25.28    50    11  0.9191   1.1854      0.810     5.737  0.5602
    40    0.2972  0.5968   24.39    41    11  0.9185   1.1861      0.810     6.579  0.4567

2 sample(s) failed, as listed above.

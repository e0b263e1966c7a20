Monte Carlo samples of wien_osc
===============================

This report was written by `make mc SAMPLES=40` at commit 19c89aa. Each of 40 samples ran at tt
with the kit's mismatch sections and its own fixed seed, on the schematic netlist/wien_osc.spice,
at its row of the calibration table calib/wien_osc.csv. The frequency comes from the trim bench's
short form, the loop-gain range from the loop bench over VCTRL at the row's codes, and the start-up
time, supply current, distortion and supply-step ratio from the osc bench.

1 Summary
---------

The least, mean, greatest and standard deviation of each figure are listed below.

============================  ==========  ==========  ==========  ==========
figure                        least       mean        greatest    sigma
============================  ==========  ==========  ==========  ==========
wien_code                     41          48.675      52          2.474
gain_code                     10          10.975      11          0.1581
vctrl_v                       0.63        0.79425     0.81        0.04506
freq_khz                      24.814      24.957      25.122      0.08812
gain_low                      0.91239     0.91717     0.92253     0.0023
gain_high                     1.1781      1.1852      1.189       0.00255
t90_ms                        5.4244      6.3331      9.7764      0.734
idd_ua                        0.42682     0.52291     0.61053     0.03986
thd_pct                       7.4663      12.097      21.929      3.077
step_ratio                    1.0885      1.2336      1.3999      0.1026
============================  ==========  ==========  ==========  ==========

2 Samples
---------

Each sample's figures are listed below.

::

    seed  Wien  gain  VCTRL V  f kHz    least L  greatest L  t90 ms  IDD uA  THD %   step
    1       48    11  0.8100   25.0328  0.9156   1.1837       6.609  0.4826  12.821  1.316
    2       50    11  0.8100   24.8247  0.9192   1.1871       6.340  0.5116  11.443  1.187
    3       48    11  0.7200   25.0365  0.9148   1.1842       5.705  0.5422  16.149  1.278
    4       50    11  0.8100   24.9854  0.9174   1.1878       9.776  0.5685  12.101  1.193
    5       50    11  0.8100   24.8960  0.9181   1.1871       5.996  0.5244  11.678  1.246
    6       52    10  0.8100   25.0694  0.9134   1.1781       5.424  0.5871   8.271  1.103
    7       49    11  0.8100   24.9863  0.9180   1.1863       6.474  0.5261  12.953  1.363
    8       48    11  0.8100   25.1215  0.9165   1.1839       6.298  0.4803  10.890  1.143
    9       49    11  0.8100   25.0218  0.9146   1.1834       6.499  0.5430  12.405  1.367
    10      49    11  0.8100   24.9915  0.9177   1.1861       6.554  0.5060  13.235  1.367
    11      48    11  0.7200   24.9495  0.9161   1.1855       5.902  0.5579  16.369  1.280
    12      49    11  0.8100   24.8552  0.9156   1.1839       6.239  0.5222  12.365  1.314
    13      43    11  0.7200   24.9135  0.9124   1.1809       6.633  0.5064  17.180  1.392
    14      49    11  0.8100   25.0063  0.9162   1.1834       5.820  0.5416  11.726  1.268
    15      49    11  0.8100   24.8603  0.9172   1.1852       6.029  0.4955  11.979  1.244
    16      48    11  0.8100   25.0301  0.9164   1.1849       6.643  0.4940  13.464  1.333
    17      50    11  0.8100   24.9616  0.9206   1.1886       5.734  0.5572  10.927  1.134
    18      42    11  0.8100   25.1136  0.9191   1.1825       7.662  0.4268   8.200  1.099
    19      41    11  0.6300   24.8143  0.9124   1.1798       6.879  0.4693  21.929  1.339
    20      50    11  0.8100   24.9511  0.9175   1.1873       5.735  0.5509  11.987  1.242
    21      49    11  0.8100   24.8984  0.9150   1.1832       6.665  0.5366  12.782  1.378
    22      50    11  0.8100   24.9463  0.9179   1.1861       6.461  0.5205  11.266  1.176
    23      49    11  0.8100   25.0615  0.9177   1.1854       6.194  0.5085  11.398  1.182
    24      50    11  0.8100   25.1144  0.9188   1.1871       5.744  0.5432   9.881  1.109
    25      51    11  0.8100   24.9362  0.9186   1.1882       5.756  0.6105  11.317  1.265
    26      42    11  0.6300   24.9291  0.9137   1.1838       6.485  0.5406  20.948  1.400
    27      50    11  0.8100   24.9121  0.9191   1.1886       5.950  0.5473  11.314  1.185
    28      50    11  0.8100   24.8565  0.9177   1.1866       6.350  0.5509  12.608  1.362
    29      48    11  0.8100   24.8430  0.9180   1.1857       6.971  0.4598  12.679  1.193
    30      50    11  0.8100   24.9379  0.9172   1.1837       6.098  0.5290  10.305  1.132
    31      49    11  0.8100   24.9442  0.9166   1.1828       6.085  0.4823   7.466  1.094
    32      48    11  0.8100   24.8335  0.9140   1.1819       7.107  0.4734  13.658  1.378
    33      51    11  0.8100   25.0092  0.9220   1.1889       5.711  0.5580   8.527  1.098
    34      51    11  0.8100   24.8309  0.9185   1.1889       5.540  0.6047  11.579  1.255
    35      49    11  0.8100   25.0226  0.9198   1.1870       6.561  0.4945  10.902  1.125
    36      49    11  0.8100   25.0604  0.9172   1.1855       6.082  0.5319  12.202  1.306
    37      50    11  0.8100   24.8320  0.9167   1.1835       6.306  0.4922   7.964  1.099
    38      50    11  0.8100   24.9230  0.9225   1.1890       5.564  0.5189   8.109  1.089
    39      51    11  0.8100   25.0676  0.9197   1.1862       5.992  0.5611   8.523  1.100
    40      48    11  0.8100   24.8903  0.9170   1.1842       6.750  0.4589  12.375  1.209

Mismatch record of trimmed offset and skew at ff_hot
====================================================

Written by `make skew-records RECORD=ff_hot` (eskewsampler.records) from `signoff sim
signoff/eskewsampler.toml trim --corner ff_hot --samples 8 --seed 1 --out build/skew-records/ff_hot -j 3`, run
on revision c5d7987: 8 mismatch samples (10001 to 10008), one trim bench transient a die. The figures come
from the macro with the drawn core's extraction in its four pairs (the trim bench refuses any other netlist)
and the receiver, bias, token repair and reset release as schematics, simulator options trtol=1. The
histograms doc/skew-records-ff_hot-skew.png (skew RMS of each die and skew of every channel) and
doc/skew-records-ff_hot-offset.png (trimmed offset of every channel) are drawn by the same command. The skew
of a channel is its sampling instant's deviation from the mean of its die's eight. A failed sample stays in
the table with its reason and counts as missing both rows.

The run took 27 minutes of wall time and 72 CPU minutes (9.0 a sample) at 3 samples at once.

======  ============================  ==============================  =============  ==========================  =======  ==============  ======
Sample  Trimmed offset, largest (mV)  Untrimmed offset, largest (mV)  Skew RMS (ps)  Skew, largest channel (ps)  Channel  LSB range (mV)  Result
======  ============================  ==============================  =============  ==========================  =======  ==============  ======
10001   0.172                         6.789                           1.170          +1.710                      1        0.352 to 0.357  met
10002   0.229                         3.638                           1.202          -2.046                      0        0.342 to 0.352  met
10003   0.129                         5.398                           1.440          -2.589                      3        0.350 to 0.367  met
10004   0.244                         6.573                           0.875          +1.335                      0        0.352 to 0.363  met
10005   0.117                         7.295                           0.828          +1.228                      5        0.345 to 0.355  met
10006   0.215                         6.768                           1.620          -3.246                      1        0.348 to 0.365  met
10007   0.118                         7.869                           0.693          +1.513                      6        0.344 to 0.357  met
10008   0.143                         7.751                           1.429          +2.750                      3        0.341 to 0.345  met
======  ============================  ==============================  =============  ==========================  =======  ==============  ======

Distribution
------------

Mean, sigma and largest are over the 8 samples that finished, and the samples meeting a row are counted out of
all 8. The largest is the value of largest magnitude, and the sigma is the sample standard deviation.

======================================  ======  =====  =======  ===================  ===============
Figure                                  Mean    Sigma  Largest  Specification's row  Samples meeting
======================================  ======  =====  =======  ===================  ===============
Trimmed offset, largest channel (mV)    0.171   0.052  0.244    at most 1            8 of 8
Untrimmed offset, largest channel (mV)  6.510   1.396  7.869    printed
Skew RMS (ps)                           1.157   0.333  1.620    at most 2            8 of 8
Skew, largest channel (ps)              2.052   0.737  3.246
Trimmed offset of every channel (mV)    -0.011  0.096  -0.244
Untrimmed offset of every channel (mV)  +0.549  3.951  +7.869   printed
Skew of every channel (ps)              +0.000  1.208  -3.246
Both rows                                                                            8 of 8
======================================  ======  =====  =======  ===================  ===============

Trim range
----------

The untrimmed offset's mean and sigma are taken over every channel of the samples that finished, with its
sign, and the range is the smallest range_min_mv of those samples. The cover is (range - |mean|) / sigma.

========  =========  ==========  ==========  =============
Channels  Mean (mV)  Sigma (mV)  Range (mV)  Cover (sigma)
========  =========  ==========  ==========  =============
64        +0.549     3.951       21.630      5.33
========  =========  ==========  ==========  =============

.. image:: ../skew-records-ff_hot-skew.png

.. image:: ../skew-records-ff_hot-offset.png

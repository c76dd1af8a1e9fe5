Mismatch record of trimmed offset and skew at ss_cold
=====================================================

Written by `make skew-records RECORD=ss_cold` (eskewsampler.records) from `signoff sim
signoff/eskewsampler.toml trim --corner ss_cold --samples 8 --seed 1 --out build/skew-records/ss_cold -j 3`,
run on revision c5d7987: 8 mismatch samples (10001 to 10008), one trim bench transient a die. The figures come
from the macro with the drawn core's extraction in its four pairs (the trim bench refuses any other netlist)
and the receiver, bias, token repair and reset release as schematics, simulator options trtol=1. The
histograms doc/skew-records-ss_cold-skew.png (skew RMS of each die and skew of every channel) and
doc/skew-records-ss_cold-offset.png (trimmed offset of every channel) are drawn by the same command. The skew
of a channel is its sampling instant's deviation from the mean of its die's eight. A failed sample stays in
the table with its reason and counts as missing both rows.

The run took 41 minutes of wall time and 111 CPU minutes (13.9 a sample) at 3 samples at once.

======  ============================  ==============================  =============  ==========================  =======  ==============  ======
Sample  Trimmed offset, largest (mV)  Untrimmed offset, largest (mV)  Skew RMS (ps)  Skew, largest channel (ps)  Channel  LSB range (mV)  Result
======  ============================  ==============================  =============  ==========================  =======  ==============  ======
10001   0.151                         2.945                           1.416          -2.550                      3        0.247 to 0.256  met
10002   0.110                         1.951                           1.055          +1.693                      2        0.237 to 0.252  met
10003   0.122                         1.631                           1.908          +3.556                      5        0.250 to 0.264  met
10004   0.123                         1.814                           1.182          +2.349                      6        0.251 to 0.263  met
10005   0.151                         2.464                           0.695          -0.976                      3        0.243 to 0.252  met
10006   0.098                         2.535                           1.459          -2.203                      1        0.242 to 0.258  met
10007   0.124                         1.594                           0.968          -1.655                      7        0.242 to 0.254  met
10008   0.118                         3.275                           1.557          -3.113                      7        0.239 to 0.244  met
======  ============================  ==============================  =============  ==========================  =======  ==============  ======

Distribution
------------

Mean, sigma and largest are over the 8 samples that finished, and the samples meeting a row are counted out of
all 8. The largest is the value of largest magnitude, and the sigma is the sample standard deviation.

======================================  ======  =====  =======  ===================  ===============
Figure                                  Mean    Sigma  Largest  Specification's row  Samples meeting
======================================  ======  =====  =======  ===================  ===============
Trimmed offset, largest channel (mV)    0.125   0.018  0.151    at most 1            8 of 8
Untrimmed offset, largest channel (mV)  2.276   0.627  3.275    printed
Skew RMS (ps)                           1.280   0.382  1.908    at most 2            8 of 8
Skew, largest channel (ps)              2.262   0.831  3.556
Trimmed offset of every channel (mV)    -0.006  0.081  -0.151
Untrimmed offset of every channel (mV)  -0.095  1.350  -3.275   printed
Skew of every channel (ps)              +0.000  1.339  +3.556
Both rows                                                                            8 of 8
======================================  ======  =====  =======  ===================  ===============

Trim range
----------

The untrimmed offset's mean and sigma are taken over every channel of the samples that finished, with its
sign, and the range is the smallest range_min_mv of those samples. The cover is (range - |mean|) / sigma.

========  =========  ==========  ==========  =============
Channels  Mean (mV)  Sigma (mV)  Range (mV)  Cover (sigma)
========  =========  ==========  ==========  =============
64        -0.095     1.350       15.070      11.09
========  =========  ==========  ==========  =============

.. image:: ../skew-records-ss_cold-skew.png

.. image:: ../skew-records-ss_cold-offset.png

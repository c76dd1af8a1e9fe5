Mismatch record of trimmed offset and skew at ss_cold
=====================================================

Written by `make skew-records RECORD=ss_cold RECORDS=1` (eskewsampler.records) from `signoff sim
signoff/eskewsampler.toml trim --corner ss_cold --samples 8 --seed 1 --out build/skew-records/ss_cold -j 8`,
run on revision 45ad71d-dirty: 8 mismatch samples (10001 to 10008), one trim bench transient a die. The
figures come from the macro with the drawn core's extraction in its four pairs (the trim bench refuses any
other netlist) and the receiver, bias, token repair and reset release as schematics, simulator options
trtol=1. The histograms doc/skew-records-ss_cold-skew.png (skew RMS of each die and skew of every channel) and
doc/skew-records-ss_cold-offset.png (trimmed offset of every channel) are drawn by the same command. The skew
of a channel is its sampling instant's deviation from the mean of its die's eight. A failed sample stays in
the table with its reason and counts as missing both rows.

The run took 33 minutes of wall time and 178 CPU minutes (22.2 a sample) at 8 samples at once.

======  ============================  ==============================  =============  ==========================  =======  ==============  ============
Sample  Trimmed offset, largest (mV)  Untrimmed offset, largest (mV)  Skew RMS (ps)  Skew, largest channel (ps)  Channel  LSB range (mV)  Result
======  ============================  ==============================  =============  ==========================  =======  ==============  ============
10001   0.111                         3.870                           1.341          -2.504                      3        0.246 to 0.254  met, printed
10002                                                                                                                                     failed (1)
10003   0.100                         2.594                           1.686          +2.954                      5        0.250 to 0.264  met, printed
10004                                                                                                                                     failed (2)
10005   0.128                         1.574                           0.635          -0.868                      6        0.243 to 0.252  met, printed
10006   0.107                         3.480                           1.457          -2.144                      4        0.242 to 0.258  met, printed
10007   0.129                         1.118                           1.112          -1.980                      7        0.240 to 0.257  met, printed
10008                                                                                                                                     failed (3)
======  ============================  ==============================  =============  ==========================  =======  ==============  ============

Failed samples:

1. sample 10002: read 3: channel 0 moved 0.125 mV between its last two rounds
2. sample 10004: read 3: channel 2 moved 0.112 mV between its last two rounds
3. sample 10008: read 4: channel 6 moved 0.109 mV between its last two rounds

signoff judged no sample of this run, because not every sample finished, so the samples marked printed give
the figures that the trim bench printed for them.

Distribution
------------

Mean, sigma and largest are over the 5 samples that finished, and the samples meeting a row are counted out of
all 8. The largest is the value of largest magnitude, and the sigma is the sample standard deviation.

======================================  ======  =====  =======  ===================  ===============
Figure                                  Mean    Sigma  Largest  Specification's row  Samples meeting
======================================  ======  =====  =======  ===================  ===============
Trimmed offset, largest channel (mV)    0.115   0.013  0.129    at most 1            5 of 8
Untrimmed offset, largest channel (mV)  2.527   1.184  3.870    printed
Skew RMS (ps)                           1.246   0.400  1.686    at most 2            5 of 8
Skew, largest channel (ps)              2.090   0.779  2.954
Trimmed offset of every channel (mV)    +0.001  0.077  -0.129
Skew of every channel (ps)              -0.000  1.313  +2.954
Both rows                                                                            5 of 8
======================================  ======  =====  =======  ===================  ===============

.. image:: ../skew-records-ss_cold-skew.png

.. image:: ../skew-records-ss_cold-offset.png

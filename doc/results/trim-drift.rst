Trimmed offset at the ends of supply and temperature
====================================================

Written by `make trim-drift DRIFT_DICE=0 RECORDS=1` (eskewsampler.drift). Each die is trimmed at tt, 27 C and 1.2 V by the
production procedure, and its codes are then held and read in two rounds at each condition below,
every condition a separate ngspice run with the same mismatch seed and tt process. The runs simulate the
macro with the drawn core's extraction in its four pairs. Every run of a die prints the mismatch
parameters (delvto, factuo, w, l) that ngspice drew for 4 devices of each pair, and the
table is refused unless they are identical in all its runs. The repeat at 27 C and 1.2 V must read the
trim's kept offsets within the agreement of a read's rounds.

The runs took 19 minutes of wall time and 19 CPU minutes at 1 die at once.

=======  =====================  ===========================  =====================  ====================  ===============================
Die      Trimmed, largest (mV)  Repeat, largest change (mV)  At -40 C, 1.08 V (mV)  At 85 C, 1.32 V (mV)  Analysis CPU, held and trim (s)
=======  =====================  ===========================  =====================  ====================  ===============================
nominal  0.157                  0.037                        -2.097 to -1.801       +2.203 to +2.556      248, 526
=======  =====================  ===========================  =====================  ====================  ===============================

Channels
--------

Offsets in mV, each the mean of the read's two rounds.

=======  =======  ====  =========  =======  ==============  ================  ===============
Die      Channel  Code  Untrimmed  Trimmed  At 27 C, 1.2 V  At -40 C, 1.08 V  At 85 C, 1.32 V
=======  =======  ====  =========  =======  ==============  ================  ===============
nominal  0        50    +4.448     +0.151   +0.138          -1.820            +2.549
nominal  1        50    +4.434     +0.133   +0.128          -1.811            +2.528
nominal  2        50    +4.449     +0.157   +0.147          -1.801            +2.556
nominal  3        50    +4.389     +0.104   +0.090          -1.829            +2.476
nominal  4        49    +4.457     -0.156   -0.163          -2.097            +2.203
nominal  5        50    +4.434     +0.141   +0.104          -1.830            +2.519
nominal  6        50    +4.460     +0.150   +0.141          -1.810            +2.554
nominal  7        50    +4.401     +0.100   +0.087          -1.838            +2.476
=======  =======  ====  =========  =======  ==============  ================  ===============

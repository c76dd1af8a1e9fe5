Trimmed offset at the ends of supply and temperature
====================================================

Written by `make trim-drift` (eskewsampler.drift). Each die is trimmed at tt, 27 C and 1.2 V by the
production procedure, and its codes are then held and read in two rounds at each condition below,
every condition a separate ngspice run with the same mismatch seed and tt process. The runs simulate the
macro with the drawn core's extraction in its four pairs. Every run of a die prints the mismatch
parameters (delvto, factuo, w, l) that ngspice drew for 4 devices of each pair, and the
table is refused unless they are identical in all its runs. The repeat at 27 C and 1.2 V must read the
trim's kept offsets within the agreement of a read's rounds.

The runs took 10 minutes of wall time and 30 CPU minutes at 3 dice at once.

=======  =====================  ===========================  =====================  ====================  ===============================
Die      Trimmed, largest (mV)  Repeat, largest change (mV)  At -40 C, 1.08 V (mV)  At 85 C, 1.32 V (mV)  Analysis CPU, held and trim (s)
=======  =====================  ===========================  =====================  ====================  ===============================
nominal  0.060                  0.004                        -0.071 to -0.069       +0.061 to +0.065      106, 289
seed 1   0.164                  0.014                        -0.713 to +1.081       -0.956 to +0.507      105, 286
seed 2   0.208                  0.028                        -0.245 to +0.525       -0.734 to +0.096      99, 280
=======  =====================  ===========================  =====================  ====================  ===============================

Channels
--------

Offsets in mV, each the mean of the read's two rounds.

=======  =======  ====  =========  =======  ==============  ================  ===============
Die      Channel  Code  Untrimmed  Trimmed  At 27 C, 1.2 V  At -40 C, 1.08 V  At 85 C, 1.32 V
=======  =======  ====  =========  =======  ==============  ================  ===============
nominal  0        63    +0.474     +0.060   +0.061          -0.069            +0.063
nominal  1        63    +0.473     +0.059   +0.060          -0.069            +0.063
nominal  2        63    +0.473     +0.059   +0.060          -0.069            +0.063
nominal  3        63    +0.472     +0.060   +0.060          -0.069            +0.061
nominal  4        63    +0.472     +0.059   +0.059          -0.071            +0.062
nominal  5        63    +0.478     +0.060   +0.062          -0.070            +0.064
nominal  6        63    +0.481     +0.060   +0.064          -0.069            +0.065
nominal  7        63    +0.479     +0.059   +0.063          -0.069            +0.063
seed 1   0        55    +2.847     -0.164   -0.172          -0.268            -0.224
seed 1   1        80    -5.016     -0.044   -0.033          +1.081            -0.956
seed 1   2        60    +1.416     +0.119   +0.112          -0.256            +0.220
seed 1   3        46    +5.556     -0.044   -0.053          -0.713            +0.294
seed 1   4        75    -3.474     -0.155   -0.150          +0.502            -0.783
seed 1   5        60    +1.395     +0.160   +0.154          -0.517            +0.507
seed 1   6        62    +0.459     -0.108   -0.100          +0.016            -0.318
seed 1   7        71    -2.222     -0.156   -0.142          -0.544            -0.029
seed 2   0        64    -0.064     -0.066   -0.064          -0.245            -0.105
seed 2   1        73    -2.812     -0.123   -0.111          +0.132            -0.409
seed 2   2        66    -0.586     -0.084   -0.077          +0.251            -0.401
seed 2   3        75    -3.233     -0.090   -0.082          +0.191            -0.281
seed 2   4        62    +0.631     +0.055   +0.054          -0.074            +0.096
seed 2   5        71    -1.917     +0.052   +0.080          +0.185            -0.085
seed 2   6        51    +3.845     -0.208   -0.229          +0.197            -0.702
seed 2   7        63    +0.356     -0.114   -0.110          +0.525            -0.734
=======  =======  ====  =========  =======  ==============  ================  ===============

# Driver skew set by the length mismatch of MAP

## What failed

The skew sensitivity testbench at tt predicted a sampling-instant sigma of 0.88 ps a channel. The RMS over the eight channels of one die is then 0.83 ps in the mean and up to 1.34 ps in 99 % of dice, which leaves less than half of the specification's 2 ps limit. The CI run's trim bench agrees with this (0.40 to 1.20 ps RMS over eight mismatch samples).

A resize that cut the predicted sigma at tt by about 9 % then failed the ring testbench at ss_cold: CK to S took 121.7 ps against the 120 ps budget (119.3 ps before), and the tracking neighbour's dip grew from 1.6 to 25.2 mV.

## Cause

The kit draws a length mismatch of 2 nm (one sigma) on every MOS instance, whatever its width or finger count. On MAP, the 12 um PMOS that raises SB at the sampling edge, 5 nm of extra length delays the edge by 1.95 ps, so its length term alone is 0.78 ps sigma, and MAP carries 85 % of the variance. A netlist with MAP drawn 5 nm longer moved the edge by 1.9 ps, as the testbench's step does, so the step is not an artefact of the altered instance. MAP's threshold term is only 0.12 ps.

MAP's length term hardly follows its size. Runs of the same testbench at tt, with its first timing (0.73 ps for the first sizes), gave 0.60 ps at 14/0.16 um with the edge 10 ps later, 0.54 ps at 18/0.2 um with the edge 22 ps later, and 0.67 and 0.66 ps at 16 and 24 um wide and 0.13 um long, so no size of MAP alone brings it to the 0.5 ps that the margin needs without breaking the 120 ps budget at ss_cold.

The resize that failed widened MTG4N from 6 to 8 um and MDMN from 4 to 6 um, and moved the S pull-up from MBP 8 um and MBRP 8 um to 4 um and 16 um. In the single-cell testbench at tt, with the real receiver, the edge got 9 ps faster. In the ring testbench at ss_cold the eight wider MTG4N gates slowed CK (rise 40.4 to 41.8 ps) and the edge got slower, and the weaker series pull-up let the neighbour's gate dip further.

## Fix

Not done. The driver keeps its first sizes, and the skew row stands with the predicted figures of the skew sensitivity results. A further cut needs a change of the output stage between DS and S, because W and L of the present devices cannot move MAP's share.

## Run that covers it

`make skew-sensitivity` (benches/blocks/skew_sensitivity.sp) at tt and ss_cold, and `make block-ring CORNER=ss_cold` for the edge figures.

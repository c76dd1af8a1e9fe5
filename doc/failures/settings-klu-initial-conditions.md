# KLU stops at once from the stored operating point

## What failed

The settings comparison starts every transient from one stored operating point, written by
`wrnodev` as `.ic` lines and run with `uic`. With `klu` added to trtol 1, the whole bench stopped
before its first time point with `doAnalyses: out of memory`, at tt and at ss_cold alike, having
used 82 MB.
The run left no vectors, so every `let` of the record failed after it.

## Cause

The memory is not short. Just before the message ngspice prints "The needed element doesn't
exist in the matrix, but KLU mode cannot create a new element. Please specify an existing element
for .ic". With `uic`, each `.ic` node needs a diagonal entry in the matrix, and KLU fixes the
matrix's pattern when the circuit is set up, so it cannot add one. The stored point sets every
node, including nodes that only voltage sources touch and that therefore have no diagonal entry
(`inp_tone` and `inn_tone` between the tone and step sources of the bench fixture). The failed
entry is reported as an allocation error.

## Fix

KLU is compared from an ordinary operating point instead, against a run with the same start
without KLU, because the ring starts at another instant from the stored point than from an
ordinary one. From an ordinary start KLU ran at every corner, held every sample from 28 ns on
within 0.075 mV of the run without it, and cut the time of factoring and solving the matrix by
about half. That time is only 7.5 % of a run at trtol 1, so KLU saved 6 to 8 % of the CPU time,
too little to change the configuration for.

## Run that covers it

`python3 -m eskewsampler.sweeps settings --only tt --stop 60n --settings "trtol 1, KLU"` fails
with this message, and so does the same command at ss_cold. The cases `trtol 1, ordinary start`
and `trtol 1, KLU, ordinary start` of the same command give KLU's saving at every corner.

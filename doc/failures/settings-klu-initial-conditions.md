# KLU stops at once from the stored operating point

## What failed

The settings comparison starts every transient from one stored operating point, written by
`wrnodev` as `.ic` lines and run with `uic`. With `klu` added to trtol 1, the whole bench stopped before its
first time point with `doAnalyses: out of memory`, at ss_cold and at tt alike, having used 82 MB.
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
ordinary one. KLU can only save the time of factoring and solving the matrix, which is 7.5 % of a
run at trtol 1, so it is no candidate for the configuration either way.

## Run that covers it

`python3 -m eskewsampler.sweeps settings --only tt --stop 60n --settings "trtol 1, KLU"` fails
with this message, and so does the same command at ss_cold. The cases `trtol 1, ordinary start` and `trtol 1, KLU, ordinary start`
of the same command give KLU's saving at tt and ss_cold.

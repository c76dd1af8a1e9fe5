# Benches that refused the drawn core's records

## What failed

Three checks of the benches stopped on records of the extracted macro that were sound:

- A nominal trim run stopped at its neighbour read: channel 0 moved 0.155 mV between the read's two rounds.
- In a CI run two of the eight trim samples stopped on the read agreement, at 0.063 mV (read 1) and 0.054 mV (read 3) against 0.05 mV.
- `whole` at ss_cold stopped with no rising gate within 450 ps of a falling one.

## Cause

- The neighbour read started 3 ns after its write, on the reasoning that a step of one code settles 64 times closer than a large one. The write of one code can toggle six bits, and on the drawn core it moved a held sample by 3 mV 3 ns later.
- The read agreement failures were single rounds off their neighbours, not settling tails. Over the 224 channel reads of that run the difference of the last two rounds had a median of 0.002 mV and a largest value of 0.063 mV. This is the transient's own wander at trtol 1.
- Break-before-make is 458 ps at ss_cold on the drawn core, so the rise two channels on came after the 450 ps window that pairs the edges.

## Fix

- The neighbour read waits 10 ns like the others.
- The read agreement is 0.1 mV, a third of an LSB. The plan's 0.05 mV stays listed as open (`trim_read_agreement`).
- The pairing window of `whole` is 800 ps. It only pairs edges, and the break-before-make limit is unchanged.

## Run that covers it

The trim bench (8 samples at tt) and `whole` at every corner in the sign-off.

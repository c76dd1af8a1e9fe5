# Outputs not settled within 0.5 mV on the drawn core

## What failed

On the drawn core's extraction, `whole` prints settle_mv of 2.62, 2.56 and 2.95 mV at tt, ss_cold and ff_hot (CI run). That is the largest change of an output between 5 and 6 ns after its sampling edge. The output port states 0.5 mV, and the schematic core gave 0.16, 0.22 and 0.08 mV. At ss_cold the record's interleaved SNDR also fell to 40.2 dB and the held-sample error rose to 4.6 mV (limit 8 mV).

## Cause

Not found yet. The change is of the same size at every corner, which points away from a slow follower at ss_cold. The drawn wires that couple into the outputs or the follower sources from the clock or the switch gates are the first suspects, but they were not examined.

## Fix

Not done. The item is listed as open (`output_settling`).

## Run that covers it

`whole` at every corner (settle_mv).

# CK duty cycle far from 50 %

## What failed

With the mirror widened so that the amplifier swung fully at ss_cold, CK still had a duty cycle of 56 to 70 %, and it moved by 4 to 8 points between 0.6 and 0.8 V common mode. An input pair of 40u/0.5u with a 64u/0.5u tail, meant to keep the tail saturated at 0.6 V common mode, gave 61 to 70 % and put 280 fF on VBN. A first inverter large enough to drive the split point's load from the amplifier output gave 28 % at ss_cold.

## Cause

The mirror output rises as soon as the diode side conducts. When the diode side turns off, the mirror node recovers slowly and Mload keeps sourcing current while the other input device pulls the output down, so the fall is slower than the rise. The low level of the output follows TAIL, which tracks the higher input, and the source and gate capacitance of a large pair on TAIL slows the last part of the fall. Any load added to the amplifier output slows both edges further.

## Fix

- Mload is 0.62 of Mmirror, so the pull-up is slowed to match the pull-down.
- The input pair is 12u/0.26u, which keeps TAIL light. The tail may leave saturation near the crossing at 0.6 V common mode and ss_cold. The duty cycle still moves by about 3 points between 0.6 and 0.8 V common mode.
- A small first gate (3u/8u) isolates AMP from the split point. The inputs are swapped (AMP is the inverse of CLKP) so that this gate also carries the power-down hold and the receiver stays at 24 transistors.

## Run that covers it

benches/blocks/clkrx.sp prints ck_duty_pct_600 and ck_duty_pct_800. They lie between 47.8 and 52.4 % at tt, ss_cold and ff_hot.

# Trim reads refused in the cold: a one-code write settles slower than the largest step

## What failed

Three of the eight dice of the mismatch record at ss_cold stopped at their third or fourth read, one
channel moving 0.109 to 0.125 mV between the read's two rounds against the 0.1 mV that they must
agree within. The reads waited 28 ns after each write. Dice trimmed by hand at tt process, -40 C and
1.08 V stopped at their third read with 0.191 mV between rounds, because the bench chose its wait by
the corner's name and so waited the 10 ns of tt.

## Cause

`make trim-settle` had measured only the largest step (every code from 64 to 0 or 127), which
settles in 26.5 ns at ss_cold. A step of one code that toggles every bit (64 to 63) settles in
33.5 ns there and in 24.5 ns at tt, -40 C, 1.08 V (the trim-settle results). In every channel whose
bits turn on, the output stays about 0.13 mV off for two turns and then moves to its final value in
the turn that ends about 30 ns after the write, so two rounds that straddle that turn disagree by
about the same amount. Which node of the DAC holds the output off for those turns was not examined.
At tt, ff_hot and tt with 85 C and 1.32 V both steps settle within 7.5 ns.

## Fix

`make trim-settle` measures both steps at the three corners and at tt process with -40 C, 1.08 V
and with 85 C, 1.32 V. The trim bench takes its wait from the process, supply and temperature that it
runs at, never from a corner's name. Each read waits 1.4 times the settling of the nearest measured
point that is no faster (10.5 ns at tt and ff_hot, 34.5 ns at tt with -40 C and 1.08 V, 47 ns at
ss_cold), because the record's dice at ss_cold still stepped up to 45 ns after a write. The settled
samples wander by no more than 0.043 mV from turn to turn at any of the five conditions, so the
rounds keep their 0.1 mV agreement.

## Run that covers it

`make trim-settle`, and `signoff sim signoff/eskewsampler.toml trim --corner ss_cold --samples 2`
(extracted core), whose two dice finished every read with 47 ns waits (trimmed offset 0.114 and
0.127 mV, skew 0.86 and 0.99 ps RMS, 356.5 ns of transient each). The eight-die record
`make skew-records RECORD=ss_cold` has not been rerun with the new waits.

# Trim reads refused at ss_cold

## What failed

The first run of the 8-sample mismatch record at ss_cold (`make skew-records RECORD=ss_cold`) stopped every sample that reached its third or fourth read. One channel of each moved 0.105 to 0.180 mV between the last two rounds of the read, against the 0.1 mV that a read must hold. In one sample channel 2 read -0.359, -0.150 and -0.032 mV in three rounds after its code was written. The trim bench, which the sign-off runs at tt alone, waited 10 ns after each write at every corner.

## Cause

A code write settles much more slowly at ss_cold. `make trim-settle` steps every code from 64 to 0 or 127 after a mid-code read. At tt and ff_hot no sample moves by 0.05 mV from 8.5 ns after the write, but at ss_cold the channels that step to 127 need 26.5 ns. A first run of that sweep looked 40 ns on and put the settled sample at 32.5 ns, because its final values were still moving at its end, so the sweep now looks 80 ns on. Which node of the DAC or the follower sets the slow tail at ss_cold was not examined.

## Fix

A read waits the settling of its corner: 10 ns at tt and ff_hot and 28 ns at ss_cold (`SETTLE` in the trim bench), and the bench refuses a corner that has no measured wait. The sign-off's trim at tt is unchanged.

The record at ss_cold then finished 5 of its 8 samples, each meeting both rows (trimmed offset 0.10 to 0.13 mV, skew 0.64 to 1.69 ps RMS). Three still stopped on the agreement, one channel moving 0.109 to 0.125 mV between its last two rounds of the third or fourth read. In one of them several channels' samples moved in steps of 0.1 to 0.15 mV between 20 and 45 ns after the write, at different instants in different channels, which a single settling time constant does not explain. Whether that is the circuit or the transient's own wander at ss_cold (see the simulator settings in the bench times) is not found, and the difference stays listed.

## Later finding

The three stopped samples had not settled. A write of one code that toggles every bit settles in 33.5 ns at ss_cold, later than the largest step, and the wait is now 47 ns there, taken from the conditions rather than the corner's name (failure note on cold trim reads and one-code settling).

## Run that covers it

`make skew-records RECORD=ss_cold` and `make trim-settle`.

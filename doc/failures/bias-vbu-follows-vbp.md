# VBU settling set by VBP

## What failed

With the VBU diode at 400 uA, VBU still took 16 to 17 ns to come within 2 mV after PD fell. Without the DAC kick, VBU still rose by 25 mV.

## Cause

The VBU diode is fed by Mbigu, a copy of the VBP diode. While the followers' drains pull VBP down, Mbigu gives more current, and VBU rises by about 1.2 times the VBP error. VBU then recovers with the slow time constant of its own 4 um long diode and the DAC gates, about 4.5 ns.

## Fix

- The full-strength VBP diode carries 400 uA (64 units), so VBP settles in about 6 ns.
- The VBU diode Mdiodeu is switched in its source (Mdiodeus), not its drain. Its release pulls VBU down against the rise from the DACs and from Mbigu. Its 1034 units trim out the switch drop at tt.

## Run that covers it

benches/blocks/bias.sp prints vbu_settle_ns = 13.0, vbu_err15_mv = 1.07 and vbu_kick_mv = 71.3 at tt. Note that this does not hold at ff_hot, where VBU takes 17.3 ns and is still 3.2 mV off 15 ns after PD falls.

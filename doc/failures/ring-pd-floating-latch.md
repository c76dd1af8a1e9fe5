# No operating point at ss_cold with the clock held high

## What failed

Once the receiver held CK high in power-down, the ring testbench and the whole-circuit wake bench
at ss_cold stopped before the transient: dynamic and true gmin stepping, source stepping and the
transient operating point all failed (timestep too small). The same decks with CK low at the
start converged.

## Cause

With CK high, TG3 is off, and under RST the driver's master output DM is held low while the pull-up
of its inverter is cut by MDMR. The keeper that restores DMB was fed from the same cut node (DMU),
so DMB had no path to either rail in power-down, and the DC solution of each driver's master latch
was undefined.

## Fix

The DMB keeper (0.15 um by 2 um) is fed from VDD, so DM low holds DMB high in power-down. Under RST
with the clock running TG3 (1.5 um) overrides it.

## Run that covers it

`benches/blocks/ring.sp` at ss_cold, which starts in power-down with CK high, and the wake bench at
ss_cold.

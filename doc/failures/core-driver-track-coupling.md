# Drawn core: the driver's latches lost their state on long parallel tracks

## What failed

The first extracted run of the core's bandwidth bench at ss_cold was refused by its own check. Channel A's switch gate rose after release and fell to 0 V again 5 ns later, with TIN held high and the clock still running. On the schematic the same bench gave 6.2 GHz with the gate at VDD.

## Cause

The first layout gave every net that spans two routing channels a Metal4 column in a block at the slice's right edge, so each Metal3 track ran from its pins to that block, up to 80 um. Complementary latch nodes of esk_drv then ran side by side on adjacent tracks, and the extraction showed 35 fF between TM and TMB, 29 fF between DM and DMB and 37 fF between T and TSB. The 0.5 um transmission gate into the token master could no longer move TM within a half period against that load, so TM crept up over several cycles, and the master's DM node decayed until S fell.

## Fix

Each column is now placed at the median of its own pins, at the nearest free place, so that tracks end where their pins end. The coupling between the complementary latch nodes fell to a few femtofarads, and the extracted core tracks with its gate at VDD (5.8 GHz at ss_cold). You should keep complementary latch nodes off long adjacent tracks whenever the router is changed.

## Run that covers it

`signoff run signoff/core.toml`, whose bandwidth bench refuses any run in which channel A's switch gate is not within 20 mV of VDD before the step.

# Ring latch keepers too strong

## What failed

In the first transient of the ring testbench at tt, no switch gate rose after release and the token spread until every T output was high.

## Cause

The latch keepers were minimum-width devices with L = 0.5 um. In this kit the NMOS threshold falls as the channel gets longer, so a 0.5 um keeper still carries about 35 uA, close to what a 0.3 um transmission gate can deliver. With CK high, the token slave keeper held TSB near 0.5 V against TG2 and pulled TMB down through the open gate, and the master flipped.

## Fix

Every keeper is now minimum width with L between 1 and 4 um, which gives 3 to 20 uA, and the transmission gates and the stages that drive them were widened. A long keeper adds gate load (0.15 um by 10 um is about 20 fF), so you should keep the keepers on T and on the master outputs short.

## Run that showed it

The ring testbench (benches/blocks/ring.sp) at tt with the first esk_drv. The waveforms of T0 to T7 and S0 to S7 showed the fault.

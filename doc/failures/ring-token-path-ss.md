# Token lost between cells at ss_cold

## What failed

The ring testbench at ss_cold reported onehot_errors = 25 and s_pulses = 13. The token died between cells 1 and 2 soon after release, and the token repair then started a new one in every turn.

## Cause

The TSB keepers were 0.15 um by 10 um (PMOS) and 0.15 um by 2 um (NMOS), about 25 fF of gate on T. With a 0.45 um pull-down, T fell over about 350 ps, the keeper NMOS stayed partly on and pulled TSB back, and TG1 of the next cell (minimum width) left its master undecided at the rising edge.

## Fix

The TSB keepers are now 0.15 um by 4 um (PMOS) and 0.15 um by 1 um (NMOS), TG1 is 0.5 um, TG2 is 0.8 um, and T is driven by 1.5 um and 2.5 um devices, with MCLR widened to 5 um to stay about four times stronger than the pull-up. With 20 fF of estimated wire on every T, CK to T is now 260 ps at ss_cold and TM settles 440 ps before the next edge.

## Run that showed it

The ring testbench (benches/blocks/ring.sp) at ss_cold. The same deck now prints onehot_errors = 0 and s_pulses = 27 at ss_cold.

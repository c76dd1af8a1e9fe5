# EN too slow for its real load

## What failed

EN drives the power-down switches of the 16 DACs (16u/0.5u each) and the drain switches of the 16 followers (4u/0.13u each), about 1.4 pF with wire. The 10u/4u inverter sized for the first 150 fF estimate rose in 1.74 ns into it at ss_cold. The receiver then took 3.15 ns after PD fell to run cleanly at ss_cold and 0.8 V common mode, against its 3 ns budget.

## Cause

The full-strength VBP sink is switched by EN, so it started late. Meanwhile the release of the supply switch lifts VBP, which nearly turns off Mtailp, the feed of the VBN diode, until the sink pulls VBP back. The receiver's tail could not start before VBN did.

## Fix

Menp is 40u and Menn 12u. EN now rises in 0.61 ns at ss_cold. The receiver testbench also loads VBP and VBU with the follower sources and DAC units, as in the macro, because their gates damp the VBP lift that a bare bias shows at release.

## Run that covers it

benches/blocks/bias.sp prints en_rise_ps into 1.4 pF. It is 418, 613 and 307 ps at tt, ss_cold and ff_hot. benches/blocks/clkrx.sp prints ck_startup_ns_600 and ck_startup_ns_800, at most 2.12 ns at the three corners.

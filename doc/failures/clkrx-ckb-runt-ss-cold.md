# CKB only runted at ss_cold

## What failed

At ss_cold (1.08 V, -40 C) with the clock at 0.7 V common mode, CKB made only runt pulses, CK had a duty cycle of 32 % and CK and CKB crossed up to 157 ps apart. The amplifier output reached only 0.89 V.

## Cause

The mirror PMOS (6u/0.13u) needs about 0.87 V of VSG to carry the 300 uA tail at ss_cold. With the 10 mV drop of the supply switch on top, the mirror node sat near 0.2 V, the input device on that side was pressed into triode and the mirror could not pull the output to the rail. The always-on pass gate that fed the CKB path sat on this output. Near mid-rail at 1.08 V each of its devices has only about 0.54 V of gate drive, close to its threshold at -40 C, so the CKB path received almost no signal.

## Fix

- Mmirror is 10u (about 0.8 V of VSG at 300 uA) and runs from VDD directly, because the power-down hold moved to the first gate (see the note on the reverse path).
- The pass gate moved from the amplifier output to A1, behind the first two gates. There it passes a rail-to-rail edge, and the device that conducts sees the full supply as gate drive, so its delay tracks that of an inverter.

## Run that covers it

benches/blocks/clkrx.sp at ss_cold, at 0.6 and 0.8 V common mode. CKB now swings rail to rail with edges of 53.6 to 54.8 ps, and skew_rise_ps and skew_fall_ps lie between -5.1 and 4.2 ps.

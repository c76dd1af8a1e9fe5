# Slow switch turn-off when power-down returns

## What failed

With PD asserted again while the ring was running, the two tracking switch gates took about 3.5 ns to fall at ss_cold, and the check that every S is low in power-down failed (s_high_in_pd = 2).

## Cause

Once RST opens the pull-up of the output stage, only MBRN discharges a switch gate that was high, and it was 0.3 um wide.

## Fix

MBRN is now 1 um wide. A tracking S falls below 10 % of the supply 1.8 ns after PD at ss_cold (0.85 ns of it is the reset release and its buffer), and 1.1 ns after PD at tt.

Note that the cell that holds the token when PD rises keeps MCLR and its T pull-up in contention until the 1.4 uA keeper turns TSB over. This takes about 10 ns at ss_cold, and the ring draws 0.2 to 0.3 mA for that time. Twelve nanoseconds after PD the ring supply is down to 0.4 uA at tt and ss_cold and 1.2 uA at ff_hot.

## Run that showed it

The ring testbench (benches/blocks/ring.sp) at ss_cold, which asserts PD again at 40.3 ns and prints s_high_in_pd and ipd_again_na.

# Drawn core: the first cut failed DRC and LVS

## What failed

The first GDS of esk_pair had 144 Metal1 area errors (M1.d), then 84 pSD spacing errors (pSD.b) and 42 Metal3 area errors (M3.d). LVS then reported the driver's XMCLR at W = 4 um in the layout against 5 um in the schematic, and before that every rppd lacked its EXTBlock.

## Cause

The gate pads were 0.30 x 0.21 um of Metal1 (0.063 um2, the rule asks 0.09 um2). PMOS chunks 0.6 um apart left their PCells' pSD 0.24 um apart, under the 0.31 um rule. A Metal3 track whose only stub sits on its own column was shorter than the 0.144 um2 area. The script computed the finger width as w / ng in integer arithmetic, so 5 / 4 gave 1. The script read the PCells without `gds readonly true`, so Magic rewrote them and left out EXTBlock.

## Fix

Gate pads are 0.30 x 0.32 um, chunks are 0.7 um apart, every track is at least 0.45 um long between its end vias, the finger width is computed in floating point, and the PCells are read after `gds readonly true`.

## Run that covers it

`signoff run signoff/core.toml` (drc and lvs).

# IREF kicked by the hold switches

## What failed

When PD fell, IREF dropped by 17 mV and took about 4.5 ns per decade to recover. VBPR is copied from IREF, so the error reached VBS and the full-strength sink, and VBP was still 2 mV off 15 ns after release.

## Cause

Mholdu (VBU to IREF) and Mpreset (VBS to IREF) were 1u and 0.5u wide. Their channel charge goes to IREF when they turn off, and IREF has only about 100 fF and the 2 uA diode to absorb it.

## Fix

Mholdu, Mholdp and Mpreset are 0.15 um wide, the kit's minimum. They carry no DC current, so their resistance only has to hold VBU, VBP and VBS in power-down. IREF now moves by about 4 mV at release.

## Run that covers it

benches/blocks/bias.sp prints vbp_err15_mv and vbu_err15_mv, the error 15 ns after PD falls. At tt they are 0.20 and 1.07 mV. Note that Mholdp is too weak at ss_cold, where VBP sits 9 mV above VBPR in power-down.

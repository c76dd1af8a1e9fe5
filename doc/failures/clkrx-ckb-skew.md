# CKB crossed CK up to 150 ps apart

## What failed

CK is four inverters after the amplifier output and CKB only three. Sized as plain tapered chains, the crossing moved from CKB 50 ps late to 28 ps early when the first CKB inverter grew from 1 to 2 um. When the first CK inverter was made weaker instead, to slow CK down, CKB led by 100 to 150 ps and its edges grew to 46 to 50 ps.

## Cause

A three-stage path with sharp final edges has less delay than a four-stage path with the same input load and the same driver. Slowing its first stage also slows the edge that reaches the CKB driver, so delay and edge rate cannot both be matched by sizing.

## Fix

Both paths leave the split point A1, and an always-on transmission gate (Mpassn, Mpassp) stands in for A2 in the CKB path. At A1 the gate passes a rail-to-rail edge, so its delay tracks that of an inverter over the corners. Its PMOS is 2.4 times its NMOS, which keeps the rising and the falling crossing equally matched from ss_cold to ff_hot. A pass gate on the amplifier output, where it was first placed, failed at ss_cold (see the note on CKB runts).

## Run that covers it

benches/blocks/clkrx.sp prints skew_rise_ps and skew_fall_ps (CK against CKB at half the supply) at 0.6 and 0.8 V common mode.

| Corner | skew_rise_ps | skew_fall_ps |
|---|---|---|
| tt | 6.6 to 6.9 | 3.6 to 3.7 |
| ss_cold | 3.9 to 4.2 | -5.1 to -5.0 |
| ff_hot | 3.3 to 3.5 | 10.0 |

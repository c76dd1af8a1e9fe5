# CKB edges slowed by the pass gate

## What failed

With the pass gate at A1 and the CKB predriver B1 sized like the CK predriver (about 20u/44u), CKB rose in 47 to 48 ps at tt, against 40 ps for CK.

## Cause

The pass gate and the gate of B1 form an RC that slows the edge at B0, and B1 passes the slower edge on to the CKB driver. A wider pass gate sharpens B0, but then the CKB path runs ahead and the crossing skew grows past 15 ps.

## Fix

B1 is 34u/68u and the CKB driver 52u/132u, wider than A3 (22u/48u) and the CK driver (46u/116u). The pass gate stays at 5u/12u. This costs about 0.15 mW at tt.

## Run that covers it

benches/blocks/clkrx.sp at tt prints ckb_rise_ps = 39.5 and ckb_fall_ps = 37.3 at both common modes.

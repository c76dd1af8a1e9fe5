# Full-strength VBP diode slowed by its own switch

## What failed

The full-strength VBP diode was first closed through a transmission gate between its drain and VBP, so that it carried no current in power-down. Raising its current from 200 to 400 uA made VBP settle more slowly, 13 ns instead of 10 ns.

## Cause

The gate sits at VBP, about 0.7 V, so neither of its devices has much drive, and its on-resistance was about 450 ohm. This is in series with 1/gm of the diode, 200 ohm at 400 uA, so the diode's conductance was set by the switch.

## Fix

Mbigp is diode-connected at VBP for good, and its source is switched by Msupply (300u PMOS, gate PD), which sees the full supply as drive. Msupply also feeds Mbigu and Mtailp, so their copies of the VBP current keep their ratio. Its 5 mV drop at 0.8 mA is trimmed out by the width of Mbigp at tt. Its release also lifts VBP, against the fall caused by the followers' drains.

## Run that covers it

benches/blocks/bias.sp prints vbp_settle_ns = 6.6 and vbp_kick_mv = 29.7 at tt.

# Receiver drew 87 uA in power-down

## What failed

With PD high, VBN at 0 V and the clock still running, the receiver drew 87 uA from its supply. The amplifier output sat at 0.2 V against its pulldown instead of 0 V.

## Cause

The pulldown held the amplifier output at VSS, but the input device on that side then conducted backwards. Its gate is at the clock's common mode, so TAIL followed the output down, and the other input device passed current from the mirror diode into TAIL. The mirror, the input pair and the output pulldown formed a path from VDD to VSS that the tail switch-off does not break.

## Fix

Nothing pulls the amplifier output down in power-down. The hold acts on the first gate instead. Mpdsup (12u PMOS, gate PD) cuts that gate's supply, and Mpdout holds its output A0 low, so CK is low and CKB high. The output floats with the tail off and no path through the pair can form. The mirror runs from VDD directly.

## Run that covers it

benches/blocks/clkrx.sp prints rx_pd_current_ua with the clock running and PD high. It is 0.12 uA at tt, 0.02 uA at ss_cold and 1.5 uA at ff_hot, all leakage.

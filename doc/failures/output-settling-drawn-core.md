# Outputs not settled within 0.5 mV on the drawn core

## What failed

On the drawn core's extraction, `whole` printed settle_mv of 2.62, 2.56 and 2.95 mV at tt, ss_cold and ff_hot (CI run). That is the largest change of an output between 5 and 6 ns after its sampling edge. The output port states 0.5 mV, and the schematic core gave 0.16, 0.22 and 0.08 mV.

## Cause

The hold node followed the input while it held. In the tt record the differential hold node of every channel moved by 6 mV peak to peak during the hold, at the tone's frequency and whatever the held value, and the output followed it. The extraction gave 1.58 fF from INP to channel A's HP (and from INN to HN) against 0.003 fF from the other input. A single switch extracted alone gives 0.42 fF between its source and its shared drain on each finger edge (its own Metal1 and contacts), and the wiring adds the rest. With about 110 fF on the hold node that is a feed-through of 1.4 % of the differential input, which the schematic does not model.

## Fix

Each hold node now has a replica of its switch from the other input, with its gate on VSS (XMDP and XMDN in esk_ch), drawn in the same row between the switch and its capacitor. The input tracks run the channel's width side by side, because each input now reaches both halves. The extraction gives 1.46 fF from INP and 1.78 fF from INN to HP, and 1.54 and 1.64 fF to HN, so 0.22 fF of differential coupling is left of 3.2 fF. The replica adds about 1 fF of junction to each hold node and a switch's junction to each input.

`whole` on the new extraction gives settle_mv of 0.31, 0.23 and 0.21 mV at tt, ss_cold and ff_hot. The same run also carries the driver fix of the sampling-phase note, which set the record's SNDR at ss_cold.

A full-scale edge still moved the differential held node by 0.46 mV inside the window (`settle` on the landed core at tt, hold_fs_mv). Each input's Metal3 track below the switch row ended at its last stub. The INP track ran under the P half's own switch and both N devices, and the INN track under both P devices and the N half's own switch, so a hold node's stubs crossed both tracks under one device and a single track under the other, differently in the two halves. Both input tracks of a channel now run over the same span. The extraction gives 1.50 fF from INP and 1.76 fF from INN to HP, and 1.48 and 1.77 fF to HN, so 0.03 fF of differential coupling is left where 0.22 fF was. Each input gains about 0.6 fF of wire to each channel. The rest of the coupling, 0.27 fF more from INN on both hold nodes, is common mode.

## Run that covers it

`whole` at every corner (settle_mv and hold_change_mv) and `settle` at every corner (hold_fs_mv). On the present core `settle` printed hold_fs_mv of 0.057, 0.059 and 0.060 mV at tt, ss_cold and ss, 1.08 V, 85 C. At ff_hot it printed 0.36 mV, because the off switch and its replica leak into a held node that charge injection leaves near 0 V at -FS (about 50 nA at ff, 85 C in a check of the two devices alone).

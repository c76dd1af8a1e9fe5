# Drawn core: the P and N halves of a channel were not mirror images

## What failed

The first extraction of esk_pair that passed DRC and LVS gave each channel's P half more wire capacitance than its N half:

| Net pair | P | N |
|---|---|---|
| HP, HN | 13.4 fF | 11.3 fF |
| SP, SN | 72.6 fF | 56.0 fF |
| OUTP, OUTN | 34.9 fF | 16.8 fF |
| follower drains | 15.4 fF | 13.4 fF |

The switch gate S carried 44 fF of wire.

## Cause

The layout mirrored the devices of each half but not the wiring around them.

- Every row was centred on its own middle, and the N current source's chunks and its dummy wrapped onto a row of their own, so the current-source row had another axis than the switch and follower rows. The dummies were drawn a second time in a spare PMOS row.
- A P net's track lay below its N partner's in the same routing channel, and its column could sit on either side of the axis, so the P half's stubs crossed the N half's tracks and not the reverse.
- Columns of unrelated nets (EN, VBU, TPREV, CLRA) ran 0.29 um beside the paired columns over most of the slice's height, on one side only.
- OUTP and OUTN left the slice on Metal4 columns through the DAC's rows, which are not symmetric.
- The DAC's enable switches XMENP and XMENN sat among the DAC's other switches.
- S is a port of the slice, so its column ran to the slice's top edge like the pair's ports, although it does not leave the pair. The driver's output stage sat at the far end of the driver rows, its S track lay at the far side of its routing channel behind 4.5 um stubs, and the S column ran 0.29 um from a VSS column.

## Fix

The script now builds the channel about one axis, placed where the widest mirrored row centres itself.

- Each mirrored row is drawn as a P half and its chunk-for-chunk mirror image. Long halves wrap together onto further rows, and each such row has a dummy at both ends.
- A P net and its N partner share one track, split at the axis, with a free track on either side. Each half's column stays on its own side of the axis, at least 3 um from any other column (2 um for the outputs).
- VDD and VSS take a twin column at the mirror image of their own.
- OUTP and OUTN climb to TopMetal1 at their track and leave the slice on it, over a Metal5 strip tied to the VSS column on their own side. Without that strip the outputs differed by 3 % whenever the DAC grew, because the TopMetal1 columns still saw the DAC's wires below.
- XMENP and XMENN form a mirrored row of their own above the resistors.
- The driver's output stage is centred on the axis under the switches, the S column runs up the axis between INP and INN at 1.2 um, and no other column comes within 1 um of it. Each S track lies next to the row that it serves, and only slice ports that are pair ports run to the top edge.

The halves now agree within 1.1 %, and S carries 17.7 fF of wire. The same holds with the follower and its current source at twice their width and fingers and a larger DAC.

## Run that covers it

`make layout-feeds` prints the capacitance of each channel's P and N halves from the extraction that LVS matches, and exits with an error when a pair differs by more than 2 %.

# Ring stops with the drawn core in the whole circuit

## What failed

With the drawn core's extraction in all four placements, the whole-circuit benches lost the
ring's token. The wake bench at ss_cold saw S[0] and S[1] rise together at the release, S[2]
pulse once and S[3] to S[7] never; at ff_hot channel 0's first track lasted two periods instead
of one; the trim bench at tt took no sample of channel 4. The same benches on the schematic core
ran at every corner.

## Cause

Two things, one in the layout and one in the ring.

The first layout ran every port of the pair to the core's top edge and joined the two channels
there, so the token output TA climbed the whole core in three columns and crossed it on a line
above the outputs. The extraction gave TA 158 fF (38 fF of it to RST and 31 fF to SETA) and TB
68 fF, where the ring was sized for about 20 fF on each token net.

The ring itself had no margin for heavier token nets. The token repair's output TIN0 closes a
loop of one clock period (CK to T, the NOR of T0 to T6, TIN0 into cell 0's master), and during the
release cell 0 toggles through that loop on every edge, so the parity of the token at the release
depends on every one of those edges meeting its setup time. With 52 fF on the even token nets and
85 fF on T7, the ring testbench at ss_cold showed TIN0 rising 750 ps after the edge, a master that
resolved the wrong way, and the ring started at T[1] (2 one-hot errors). The first repair used a
NOR3 with three PMOS in series and 0.3 um pull-downs, and the token inverter had 1.5 um and
2.5 um devices.

## Fix

The layout now carries the driver's ring nets (TIN, TPREV, SETA, CLRA, RST, TA, TB) on a band of
Metal3 lines between the driver's NMOS and PMOS rows, a slot a net at a 1.2 um pitch. Their columns
stop at the band, channel A's inputs leave on the pair's left edge and channel B's token on its
right edge at TIN's height, so pairs abut in a row. The extraction now gives TA 53 fF and TB 32 fF.

The top level carries its own token wires as estimates (the repair at the macro's centre and T7's
return from pair 3 to pair 0), so the design load is 31 to 79 fF a token net, and the ring
testbench now loads each net with that. For it the token inverter is 3 um and 4 um with TG2 at
1.2 um and the clear at 8 um, and the repair is two levels of two-input gates (four NOR2, two NAND2
and a NOR2 into TIN0) with no stack taller than two. The ring testbench then gives 0 one-hot errors
at tt, ss_cold and ff_hot, with TIN0 at most 550 ps after the edge at ss_cold.

## Run that covers it

`benches/blocks/ring.sp` at tt, ss_cold and ff_hot (`make block-ring CORNER=...`), and the wake,
whole, bw and trim benches of the sign-off, which simulate the drawn core's extraction.

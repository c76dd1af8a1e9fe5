# Switch pulse at the ring release

## What failed

In the whole-circuit wake run at ss_cold, the switch gates of channels 0 and 1 rose together as RST fell and channel 0 was cut again 0.6 ns later, at the next clock edge. The runt track gave channel 0 a first sample that no clock edge had timed, and it came at every power-down release phase that was tried.

## Cause

RST only opened the pull-up of the output stage (MBRP) and held S low through MBRN. The master and slave latches of the driver kept running under RST with the clock, so the slave still held the token state of cell 0 from the last CK-high phase. When RST fell, that state reached S at once, without a clock edge. Because esk_rstsync releases RST from a CK edge, the release phase is set by the clock-to-RST delay (262 ps at ff_hot, 355 ps at tt and 550 ps at ss_cold), not by the PD edge.

## Fix

RST now also holds the master output DM low (MDMRN) and opens its pull-up (MDMR in series with MDMP), so every CK-high phase under RST clears the slave. The DMB keeper pull-up is fed from the same gated node, because it would otherwise fight the NOR through TG3 in power-down. The master keeps sampling the ring under RST. If RST falls while CK is high, DMB still holds the state from before the release edge, in which T0 was low, so DM stays low. If RST falls while CK is low (ss_cold), DM rises within about 250 ps and the slave passes it at the next edge. A first version that forced the NOR output high through an RST inverter left the master metastable at ss_cold, because the token then had to cross TG3 in the half period that RST fell in.

Channel 0's first track after the release is one clock period and every later one two, so the first sample is still taken by channel 0.

## Run that covers it

The ring testbench (benches/blocks/ring.sp) prints release_rises, the number of S that rise between the release and the next clock edge, and s0_first_track_ps next to s0_second_track_ps. Run it with `make block-ring CORNER=ss_cold` (and tt, ff_hot). It gives release_rises = 0 and first_sample = 0 at all three corners, and first tracks of 724, 518 and 816 ps against later ones of 1724, 1528 and 1816 ps at tt, ss_cold and ff_hot.

Copies of the whole testbench released PD at 0.13, 0.37, 0.61 and 0.89 ns after a rising clock crossing at the pins, at ss_cold and ff_hot. Every switch gate rose only at a clock edge, and none rose between the release and the first edge.

| Corner | Release phase | First gates to rise | S0 first track | S0 later tracks |
|---|---|---|---|---|
| ss_cold | 0.13, 0.37, 0.61 ns | S0 and S1 | 534 ps | 1552 ps |
| ss_cold | 0.89 ns | S1, then S2 250 ps late | none | 1546 ps |
| ff_hot | all four | S0 and S1 | 819 ps | 1826 ps |

Note that these testbenches release PD 5 ns after the start, which is shorter than the 8 ns that MSET needs at ss_cold. At the 0.89 ns phase the set was incomplete, cell 0 toggled in the other parity, and the ring started one cell later, with the token at T1 on the release edge (see Two tokens after a late RST release). T1 then reaches the master of cell 2 in the same half period in which RST falls, so DM of cell 2 rises late and its first S rise comes 250 ps after the others. It is still a clocked rise, and S2 falls at its own edge.

# Trim DAC steering starved at ss_cold

## What failed

The PMOS steering switches of esk_tdac could not pass their bits' current at ss_cold (ss, 1.08 V, -40 C). A DC operating point of one DAC side had SP held at 0.655 V, which is the P follower source at -FS with all 127 units on the P side. The steering n-wells were at VDD, and power-down switches from 4u/1u to 16u/2u were tried. The drains of the larger bits fell to 20 to 70 mV, and bit 6 carried only 5 to 15 uA of its 25.6 uA, so the trim step collapsed on the P side.

## Cause

The power-down NMOS has its gate at VDD, so it works as a source follower and holds sidep near VDD - VGS, about 0.56 V at ss_cold, whatever the level of SP. A PMOS steering switch with its n-well at VDD then sees about 0.5 V of reverse body bias, and its threshold rises to the VSG that sidep leaves it.

## Fix

- The seven PMOS steering switches share one n-well tied to sidep, so they have no body effect.
- The power-down switches are 16u/0.5u, which keeps sidep at about 0.56 V with the full 50.8 uA.
- The PMOS steering switches have L = 0.3 um and 0.25 um of width per unit of weight (16 um for bit 6).

The same operating point then left every unit drain at 0.48 V or more, with bit 6 at 25.56 uA.

## Run that covers it

benches/blocks/channel.sp prints dac_margin_p_mv, the smallest VDS - VDsat of the seven units at -FS and code 0, and dac_margin_n_mv for the N side at +FS and code 127. At ss_cold the P side margin is 334 mV and the DAC sinks 51.2 uA.

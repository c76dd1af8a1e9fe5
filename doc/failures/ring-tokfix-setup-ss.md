# Token repair too slow at ss_cold

## What failed

At ss_cold the token took nine edges for a turn of the ring, and while RST was high cell 0 missed an edge. Once 20 fF of estimated wire was put on every T, the ring released with two tokens (onehot_errors = 13 to 15).

## Cause

The first token repair was a NOR of four inputs and a NOR of three, with 0.6 um PMOS stacks, followed by a NAND of two and an inverter with 0.3 to 0.5 um devices. When a token left T6, TIN0 rose more than 500 ps after CK. When T0 took the token, the 0.5 um NAND pull-up raised OCCUPIED slowly and TIN0 fell after cell 0 had already opened its master for the next edge.

## Fix

The repair is now a NOR of three and two NORs of two with 1.2 um PMOS stacks, a NAND of three with 1.2 um devices and a 1.2 um by 2.4 um output inverter. Both edges of TIN0 are timed in the ring testbench. CK to TIN0 is 610 ps at ss_cold, and TM of cell 0 settles 340 ps before the next edge, which leaves the setup margin that a 1 ns period needs.

## Run that showed it

The ring testbench (benches/blocks/ring.sp) at ss_cold, which now prints tin0_ps = 608 and onehot_errors = 0 there.

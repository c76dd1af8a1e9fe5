# Ring stops with the drawn core in the whole circuit

## What failed

With the drawn core's extraction in all four placements, the whole-circuit benches lost the
ring's token. The wake bench at ss_cold saw S[0] and S[1] rise together at the release, S[2]
pulse once and S[3] to S[7] never; at ff_hot channel 0's first track lasted two periods instead
of one; the trim bench at tt took no sample of channel 4. The same benches on the schematic core
run at every corner.

## Cause

Not found in full. The largest departure from the schematic is on the token outputs TA and TB,
which run across the whole core on the layout's bus tracks. The extraction gives TA 158 fF of wire
capacitance (38 fF of it to RST and 31 fF to SETA) and TB 68 fF, where the ring was sized for
about 20 fF of wire on each token net. The ring testbench at ss_cold with 120 fF on each token net
gives 33 one-hot errors, and with 38 fF from each even token net to RST alone gives 2, so the
token wires alone can stop the ring. A token inverter four times wider made the testbench worse
(45 errors), because its gate loads the slave latch node. A separate output buffer (1 um and 2 um
into 6 um and 10 um) left 2 errors in the testbench with 120 fF, and with the core redrawn around
it the whole-circuit wake run at ss_cold still lost the token (gate 4 never pulsed), so the token
wires are not the only cause.

## Fix

Not done yet. The token wires must be drawn short and away from RST and SETA, and the driver's
other extracted nodes compared with the schematic's timing one by one in the ring testbench.
Until then `whole`, `bw` and `trim` simulate the schematic core, with its estimated wire loads,
and the drawn core is signed off alone in its own configuration (DRC, LVS and the extracted
bandwidth).

## Run that showed it

`signoff sim signoff/eskewsampler.toml wake --corner ss_cold` (and ff_hot, and trim at tt) with
esk_pair listed with its layout, and `benches/blocks/ring.sp` at ss_cold with the token nets
loaded as above (scratch copies of the bench).

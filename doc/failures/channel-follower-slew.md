# Follower slew below 0.2 V/ns

## What failed

With 28 VBP units (175 uA nominal, 171 uA from the bench diode) in each follower current source, benches/blocks/channel.sp at tt printed slew_v_per_ns = 0.199. This is the steepest rise of OUTN into 0.5 pF when the channel tracks a 0.25 V rise on its N side at code 64, and the limit is 0.2 V/ns.

## Cause

On a rising edge the follower turns off and the current source alone charges the output through the series resistor. The N side DAC keeps sinking its 25.6 uA, and the follower source node has about 250 fF of its own (the current-source drain, the follower n-well and the DAC power-down switch with the steering behind it). That node takes about a third of what is left, so the load saw only about 100 uA.

## Fix

The current source has 30 units (w = 120u, 187.5 uA nominal). The follower current stays within 100 to 250 uA at every code, and each follower draws 12.5 uA more.

## Run that covers it

benches/blocks/channel.sp now prints slew_v_per_ns = 0.214 at tt. The same deck gave 0.236 at ss_cold and 0.229 at ff_hot.

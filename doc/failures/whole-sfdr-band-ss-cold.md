# SFDR falls with the tone at ss_cold

## What failed

The SFDR sweep of the whole macro on the schematic missed the 52 dB target at ss_cold at five of its nine tones. The worst channel gave 51.1 dB at 195.3 MHz, and from 335.9 MHz up it fell to 50.7, 49.1, 48.8 and 47.9 dB. At 476.6 MHz the schematic is below the specification's 48 dB, which applies after extraction. At ff_hot every tone met it, with 57.2 to 64.5 dB.

## Cause

The held node's H3 0.3 ns after the sampling edge grows with the tone at ss_cold, from -55.3 dBc at 101.6 MHz to -47.1 dBc at 476.6 MHz, while the follower's term stays between -64 and -67 dBc. So the error is made while the switch tracks, and it rises with frequency as an input-dependent track time constant does. The 10 um NMOS switch at 1.08 V and -40 C has the least gate drive of any corner, and its on-resistance changes most over the input swing. The held node's change to the read is near -60 dBc at most tones but reaches -55.6 dBc at 195.3 MHz and -53.5 dBc at 382.8 MHz, which explains the dip at 195.3 MHz.

## Fix

This is not fixed yet. The switch width trades this term against the sampling step at ff_hot (see Design in the eskewsampler guide), so a wider switch alone is not the fix. The open row on the H3 terms at ss_cold records the same term at 242.2 MHz.

## Run that covers it

`make sfdr-sweep` runs the whole bench at nine tones from 101.6 to 476.6 MHz at ss_cold and ff_hot and prints SFDR and the three H3 terms of each run.

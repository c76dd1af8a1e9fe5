# Sampling phases spread by 18 ps at ss_cold on the drawn core

## What failed

On the drawn core's extraction, `whole` at ss_cold gave an interleaved SNDR of 40.2 dB and a held-sample error of 4.6 mV (CI run), against 60 dB and 0.6 mV at tt. A sine fitted to each channel's 16 samples put the channels' sampling phases between -7.8 and +10.8 ps, against 0.3 ps at tt and ff_hot.

## Cause

The driver master was still moving when CK rose. A 46 ns run of the same deck that saved the drivers' nodes showed T falling 258 to 300 ps after the edge, DN rising 436 to 499 ps after it through the NOR's two series 2 um PMOS, DMB rising about 200 ps after CK fell, and DM crossing mid-supply only 80 to 100 ps before the sampling edge. DN and DMB carry 14 and 16 fF of drawn wire, and DM 28 fF. The later DN rose, the later DM fell, so each channel's instant followed its own token wire (1 to 44 fF at the top level), and S fell 197 to 217 ps after the edge. The ring testbench, with its design token loads but no wire inside the driver, had DM settled 296 ps before the edge and no spread.

## Fix

The NOR's series PMOS are 6 um and TG3 is 5 um (both devices). With these sizes scaled into the same extraction, DN rises before CK falls, DMB follows CK's fall alone, and DM crosses mid-supply 272 ps before the edge, and every S falls 159.3 to 159.5 ps after it. The ring testbench passes at all three corners with the larger NOR loading the token nets (no one-hot error).

`whole` on the new extraction gives at ss_cold channel phases within 0.45 ps, a held-sample error of 0.91 mV and an SNDR of 52.8 dB.

## Run that covers it

`whole` at ss_cold (hold_error_mv, sndr_db), and `make block-ring` at every corner.

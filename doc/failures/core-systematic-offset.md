# Drawn core: the clock feeds kicked the inputs at every edge

## What failed

The nominal trim run on the drawn core's extraction read 4.46 mV of offset at tt with no mismatch, so every channel trimmed to code 49 or 50 (LSB 0.305 mV). The offset grew from ss_cold to ff_hot, and with it the untrimmed offset of the mismatch dice, which left the trim range only 3.0 sigma of cover at ff_hot.

The macro with its inputs shorted at the common mode and every code at 64 gives the figures below. Each is the largest of the eight channels, read 5.5 ns after the sampling edge in a 45 ns run (hand run, simulator options of the sign-off). Code 64 lies half a code above the DAC's zero, which adds about 0.15 mV at tt to every figure.

| Corner | Extracted core, before | Schematic core |
|---|---|---|
| ss_cold | 1.14 mV | 0.09 mV |
| tt | 4.44 mV | 0.26 mV |
| ff_hot | 10.53 mV | 0.35 mV |

All eight channels agreed within 0.1 mV, and the hold nodes already carried the offset, so the followers and the DAC were not the cause.

## Cause

In each slice the feed columns on Metal4 ran in the order CK, INP, S, INN, CKB at a 1.2 um pitch, from the feed lines below the slice up through the driver. CK therefore ran beside INP and CKB beside INN. The extraction gave 4.82 fF from CK to INP and 5.29 fF from CKB to INN, against 0.15 fF between a clock and the other input. Because CK and CKB move in opposite directions, every clock edge kicked the inputs differentially. All four pairs inject into the pins' 25 ohm at the same edges, and at tt the kick reached 25 mV at the pair's inputs and decayed within about 100 ps.

The rising CK edge is also the sampling edge, so each switch opened while the kick decayed and held part of it. On the core alone, S crossed its midpoint 133, 86 and 64 ps after CK at ss_cold, tt and ff_hot, when 1.1, 2.8 and 5.6 mV of the kick were left. A faster driver opens the switch earlier in the decay, which is why the offset grew from ss_cold to ff_hot with the switch's drive. The switch's channel charge is not the cause. With the four clock-to-input capacitors moved to VSS in the extracted netlist and nothing else changed, the core alone gave 0.47 mV at tt instead of 6.55 mV.

## Fix

Each slice now has a VSS column on Metal4 between each clock feed column and its input column, 2.4 um from the axis, and the clock columns moved out to 3.6 um. The shields run from the lowest feed line up past the clock tracks and tie to the VSS feed shields. The coupling from either clock to either input is now 0.09 to 0.14 fF and nearly equal on both inputs. The feeds' halves still agree within 0.08 fF, and the P and N halves within 1.14 %.

| Corner | Macro, extracted core, after | Core alone, before | Core alone, after | Core alone, schematic |
|---|---|---|---|---|
| ss_cold | 0.20 mV | 2.84 mV | 0.21 mV | 0.09 mV |
| tt | 0.48 mV | 6.55 mV | 0.48 mV | 0.27 mV |
| ff_hot | 0.60 mV | 10.66 mV | 0.58 mV | 0.38 mV |

The core-alone columns come from `benches/blocks/core_offset.sp` (`make block-core_offset CORNER=...`), which drives the inputs through 100 ohm a side to stand for the four pairs on the pins. It overstates the kick before the fix but agrees with the macro after it.

`whole` on the extraction, run before and after the fix on this machine, gives SFDR 62.5 and 58.4 dB at tt and 53.1 and 52.9 dB at ss_cold (63.3 dB at ff_hot after it). At tt the held node's change to the read grew from -63.5 to -59.2 dBc of third harmonic, which misses its -62 dBc design line, while the sum (-55.2 dBc) still meets -52 dBc. Why the kick's removal moves that term was not examined.

The nominal trim runs on the new extraction (`signoff sim signoff/eskewsampler.toml trim --corner C --samples 0 -j 1`) give the following. At ss_cold the run stopped at its third read on the read agreement that is already listed as open (channel 0 moved 0.122 mV between its last two rounds after its code stepped from 32 to 63), so its figures there come from the run's first two reads, computed as the procedure computes them. The same run on the layout before the fix stopped the same way (0.125 mV after a step from 32 to 59).

| Corner | offset_untrimmed_mv | LSB | range_min_mv | Codes | offset_trimmed_mv |
|---|---|---|---|---|---|
| ss_cold | 0.205 | 0.247 mV | 15.70 | stopped at read 3 | |
| tt | 0.492 | 0.305 mV | 19.36 | 63 in every channel | 0.072 |
| ff_hot | 0.607 | 0.348 mV | 22.12 | 63 in every channel | 0.120 |

The fix removes the mean of the untrimmed offset but not its spread. Eight mismatch dice a corner (seeds 10001 to 10008, the same macro run with every code at 64, 64 channels a corner) give the figures below, and the same eight dice at tt on the layout before the fix gave a mean of +4.30 mV with the same sigma (2.37 mV). The cover is the trim range less the systematic offset, in sigmas of the untrimmed offset, and it must be at least 4.5.

| Corner | Mean | Sigma | Largest channel a die | Cover |
|---|---|---|---|---|
| ss_cold | -0.08 mV | 1.34 mV | 1.55 to 3.25 mV | 11.5 sigma |
| tt | +0.34 mV | 2.38 mV | 2.75 to 4.67 mV | 7.9 sigma |
| ff_hot | +0.56 mV | 3.96 mV | 3.63 to 7.90 mV | 5.4 sigma |

## Run that covers it

The nominal trim run at each corner (`signoff sim signoff/eskewsampler.toml trim --corner C --samples 0`), which prints the untrimmed offset as offset_untrimmed_mv, and `make block-core_offset`, whose input_kick_mv gives the differential kick at the inputs (0.08 mV at tt after the fix, 58 mV before).

# Full-scale steps not settled within 0.5 mV

## What failed

The settle bench moves every channel between -FS and +FS from one sample to the next with a 62.5 MHz square wave of 0.5 V differential, 50 ps edges from the 50 ohm sources. Each edge crosses 0.1 ns after a rising clock crossing at the pins, so it reaches one channel 0.2 to 0.5 ns before its switch opens and another inside its window from 5 to 6 ns. On the landed drawn core (extracted, trim code 64) it printed settle_fs_mv = 1.057 mV at tt and 1.617 mV at ss, 1.08 V, 85 C, against the 0.5 mV of the output port. In both runs the worst channel was the one that tracks the edge.

## Cause

Three paths left the output moving in the window.

- The off switches fed a full-scale edge into the differential held node (hold_fs_mv 0.46 mV at tt). The failure note on outputs not settled on the drawn core describes it and its fix.
- The channel that tracks an edge just before its switch opens has 4.9 ns from the edge to its window, about 1.5 ns less than a channel whose input stepped before its track began. At ss, 85 C the follower output settled with a time constant of about 0.75 ns through the 710 ohm series resistor into 0.5 pF.
- The trim DAC's enable switch (XMENP, XMENN in esk_tdac) has its gate on EN, at the supply. Behind a follower source at the bottom of the swing (about 0.57 V) it leaves saturation, and the DAC's node behind it (the steering switches' n-well and the units' drains) follows the source through the switch's channel resistance. Its charge reaches the follower source with a time constant of 0.8 to 0.9 ns at ss, 85 C. The effect is largest at code 0, where the P side carries every unit and its follower the least current. On the extracted core alone (its bias, the clock through 100 ohm, a step 0.5 ns before the switch opens, 276 ohm resistor), the window change was 0.33 mV at code 64 and 0.62 mV at code 0, and 0.026 mV at code 64 with the DAC's enable switches held off.

## Fix

Both input tracks of a channel run over the same span (the other note), and the follower's series resistor is 0.8 um long: 276 ohm at typical and 296 ohm at wcs, against 712 and 777 ohm. The resistor moves no operating point, so the trim LSB, the headroom and the power stay as they were. Attempts on the extraction at ss, 1.08 V, 85 C, code 64, with the input tracks already changed:

| Resistor | settle_fs_mv |
|---|---|
| 1.2 um (378 ohm) | 0.486 |
| 1.0 um (327 ohm) | 0.413 |
| 0.8 um (276 ohm) | 0.353 |

A fourth attempt added follower current for codes 0 and 127: 40 VBP units (250 uA) and a 60 um follower for the headroom gave 0.324 mV at ss, 85 C with codes 0 and 127 on alternate pairs of channels. It was dropped for what it cost elsewhere:

- The follower's gm rose by about a quarter, so the trim LSB fell to 0.248 mV at tt and 0.215 mV at ss_cold (benches/blocks/channel.sp, schematic), below its lower bound of 0.25 mV, and the trim range fell with it.
- VBP carried a third more gate, so the bias's disturbance at the ring's start lasted longer. At tt, 28 ns after the release, VBP was 2.3 mV and VBU 8.1 mV from their final values against 1.0 and 5.8 mV with 30 units. Under the whole bench's tone the first usable sample then lay 1.25 mV off the fit at tt (0.63 mV on the landed core) and 1.83 mV at ss_cold, and SFDR at tt fell from 61.8 to 58.2 dB.
- 1.2 mW more for the macro at tt, and 112 mV of headroom at +FS in wake at ss_cold.

The core alone overstates the DAC's share. On the macro with the 276 ohm resistor and codes 0 and 127 on alternate channels (`signoff sim ... settle --at code0=0 --at code1=127 ...`, extracted core, with the VSS columns of the systematic offset's note), settle_fs_mv is 0.255, 0.216 and 0.258 mV at tt, ss_cold and ff_hot and 0.384 mV at ss, 1.08 V, 85 C, so the end codes meet the output port too. Widening the DAC's enable switches three times, or narrowing them to a half or a quarter, on the extracted core alone at ss, 85 C and code 0 moved the window change from 0.40 mV to 0.51, 0.41 and 0.55 mV, so the switches keep their size. The settle bench now runs at codes 0 and 127 on alternate channels.

## Run that covers it

`settle` at every corner (row settle_fs) and at ss_cold with 85 C (row settle_fs_ss_hot), at codes 0 and 127 on alternate channels. At code 64 it gave 0.191, 0.073, 0.268 and 0.353 mV at tt, ss_cold, ff_hot and ss, 1.08 V, 85 C, before the VSS columns.

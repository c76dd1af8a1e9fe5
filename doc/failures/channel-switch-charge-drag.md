# Held node dragged by the follower after the switch charge step

## What failed

The whole testbench gave an SFDR of 48.6 dB at ff_hot, against 52 dB on the schematic, with the third harmonic highest in every channel. At ff and 85 C but 1.08 V the same testbench gave 58.6 dB.

A copy of the whole testbench with the hold nodes saved split the third harmonic into three terms. The held node 0.3 ns after the switch gate fell through 0.5 V gave -63.6 dBc, its change from then to the read 5.5 ns after the clock edge gave -49.2 dBc, and the follower from hold node to pin gave -56.5 dBc (8 samples a channel at 234 MHz, 16 um switches).

## Cause

The bare NMOS switch puts its channel charge and its overlap feedthrough on the hold capacitor as its gate falls. The hold node steps down by about 100 mV on each side at 1.32 V and about 75 mV at 1.08 V, within 50 ps. The PMOS follower's source and the 0.5 pF load behind Rs must then slew the same step after the edge. The follower current rises to two or three times its bias for about a nanosecond, and the follower's Cgs, comparable to the hold capacitor, drags the floating hold node while the source settles. The step depends on the input, through VDD - VIN - VT of the switch, and the drag is not linear in it, so the hold node gains H3 after the edge. The channel charge grows with the gate drive, which is why the supply and not the process brings the last 10 dB.

The follower was not the lever. Twice the follower current moved the change term by 0.5 dB, and a 36 um follower by 1 dB. A narrower switch moved it by 15 to 20 dB.

Note that the sampling edge comes 330 ps (ff_hot), 430 ps (tt) and 630 ps (ss_cold) after the clock edge at the pins. A hold node read 0.3 ns after the clock edge is still tracking, so take it 0.3 ns after the switch gate falls.

## Fix

The sampling switches are 10 um wide (two fingers of 5 um) instead of 16 um. The step and the leakage of the open switch at 85 C shrink with the width, but the track linearity at ss_cold falls with it:

| Switch width | ss_cold SFDR | ss_cold hold term | ff_hot SFDR | ff_hot change term |
|---|---|---|---|---|
| 8 um | 51.8 dB | -52.0 dBc | 71.8 dB | -71.1 dBc |
| 10 um | 54.7 dB | -54.4 dBc | 64.7 dB | -64.2 dBc |
| 12 um | 56.0 dB | -55.6 dBc | 58.8 dB | -59.5 dBc |
| 16 um | | | 46.8 dB | -49.2 dBc |

These were taken with 8 samples a channel at 234.375 MHz. At 10 um, with 16 samples a channel at 242.1875 MHz, the whole circuit gives:

| Corner | SFDR | Hold term | Change term | Follower term | Sum |
|---|---|---|---|---|---|
| tt | 60.8 dB | -65.3 dBc | -69.9 dBc | -76.5 dBc | -59.9 dBc |
| ss_cold | 52.8 dB | -53.5 dBc | -70.1 dBc | -66.1 dBc | -50.7 dBc |
| ff_hot | 63.0 dB | -69.0 dBc | -64.0 dBc | -76.7 dBc | -59.0 dBc |

At ss_cold the hold term is the track linearity of the switch at 1.08 V and -40 C, and it misses -62 dBc at every width that keeps ff_hot above 52 dB.

The lighter switch gates also let the driver meet its timing. The ring testbench now loads each S with 50 fF, the gate and wire load that the channel testbench measures (47 fF at ss_cold), and the slave transmission gate MTG4N is 6 um wide. CK to S is 119 ps and the S fall 31 ps at ss_cold.

## Run that covers it

The whole testbench at ff_hot and ss_cold for the SFDR, and benches/blocks/channel.sp for the switch figures (ron_ohm 293, vov_switch_mv 223, csample_ff 151 at ss_cold).

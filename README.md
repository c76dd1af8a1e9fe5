# eskewsampler

eskewsampler is an 8-way time-interleaved track-and-hold hard macro for IHP SG13G2. It samples a quasi-differential input at 1 GS/s, 125 MS/s a channel, and buffers each held sample into one of eight slower ADCs. It serves a pulsed LiDAR receiver that powers its front end down between laser shots, so it wakes from power-down to a settled first sample within tens of nanoseconds. A 1 GHz differential clock steps a one-hot token around a ring of eight driver cells. Each cell re-clocks its channel's track signal in a master/slave flip-flop whose own output inverters drive the sampling switch, so only the master clock edge sets a sampling instant. A channel tracks for two clock periods and holds for six.

```
             +-----------+  CK, CKB   +----------------------------------------------+
CLKP/CLKN -->| esk_clkrx |----------->| ring of 8 x esk_drv                          |
             +-----------+            |   token T[k] <= T[k-1]  (T[0] <= NOR T[0..6]) |
PD --------> esk_rstsync: ring held ->|   S[k] <= T[k] or T[k-1], re-clocked         |
   |         for 8 CK edges after PD  |   PD: T one-hot at T[0], every S cleared     |
   |         +-----------+            +-----------------------+----------------------+
IREF ------->| esk_bias  |-- VBP, VBU, VBN, EN                | S[0..7] (switch gates)
             +-----------+            +-----------------------v----------------------+
INP/INN ---- equal-length feed tree ->| 8 x esk_ch: NMOS switch, 100 fF cap_cmim,    |--> OUTP[k]/OUTN[k]
TRIM[7k+6:7k] ----------------------->| PMOS follower + rppd, 7-bit trim DAC         |    to ADC k
                                      +----------------------------------------------+
drawn core (esk_pair) = 2 x esk_drv + 2 x esk_ch, placed four times in the macro
```

## Results

The figures come from the CI run's whole sign-off of `signoff/eskewsampler.toml` and `signoff/core.toml` on this revision, each with the bench named in its row. The whole-circuit benches simulate the drawn core's extraction in all four placements, with the receiver, bias, token repair and reset release as schematics (see Verification), which is why signoff's own table says "met on the schematic". A figure over mismatch samples gives the range of the eight samples' worst channels. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).

| Row | Specification's limit | Bench | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Held-sample error (function) | at most 8 mV | whole | 0.43 mV | 0.70 mV | 0.34 mV | met (extracted) |
| Single-channel SFDR | at least 48 dB, extracted | whole | 61.4 dB | 54.1 dB | 64.5 dB | met (extracted) |
| Offset after trim | at most 1 mV, 8 samples | trim | 0.09 to 0.22 mV | | | met (extracted) |
| Offset before trim (printed) | | trim | 3.8 to 9.9 mV | | | printed |
| RMS skew | at most 2 ps, 8 samples | trim | 0.55 to 1.39 ps | | | met (extracted) |
| Wake-up to a settled sample | at most 40 ns | wake | 18.2 ns | 19.7 ns | 17.7 ns | met (extracted) |
| Track bandwidth | at least 1.5 GHz, extracted, ss_cold | bw, core bw | | 4.00 GHz (whole macro), 4.40 GHz (core alone) | | met (extracted) |
| Active power | at most 30 mW | whole | 8.69 mW | | | met (extracted) |
| Interleaved SNDR (stretch) | at least 44 dB, model | model | | | | model not built |
| Power-down current (stretch) | at most 10 uA | pd | 4.31 uA | | | met (extracted) |
| Output settling, 5 to 6 ns after the edge, 242 MHz tone | at most 0.5 mV (output port) | whole | 0.08 mV | 0.04 mV | 0.17 mV | met (extracted) |
| Output settling, full-scale steps both ways | at most 0.5 mV (output port) | settle | 0.25 mV | 0.22 mV, and 0.38 mV at ss, 1.08 V, 85 C | 0.26 mV | met (extracted) |

The model and the control logic (READY, SYNC) are not built yet, and `signoff/pending` lists them with every other open item. The whole sign-off took 117.2 CPU minutes against its budget of 200, and 20.4 minutes of wall time on 8 cores. The trim measured an LSB of 0.29 to 0.33 mV and a range of at least +-18.5 mV in every sample, and the largest single channel's skew was 2.60 ps. Over the 64 channels the offset before trim has a mean of +1.08 mV and a sigma of 3.47 mV, so the trim range covers 5.0 sigma beyond the mean (the mismatch records below give 11.1 sigma at ss_cold and 5.3 sigma at ff_hot). Without mismatch the drawn core leaves 0.20, 0.48 and 0.59 mV of offset at ss_cold, tt and ff_hot at mid code, which adds half an LSB itself, and 0.18 ps RMS of skew at tt (nominal trim runs). The whole bench also prints, at tt, ss_cold and ff_hot: the held node's H3 0.3 ns after the edge -66.8, -50.0 and -74.2 dBc, its change to the read -60.5, -55.9 and -71.0 dBc, the follower's -75.7, -65.7 and -78.2 dBc, and their sum -56.1, -45.5 and -64.4 dBc (design budget -62 each and -52 in sum, missed at ss_cold and by the change term at tt); break-before-make 239, 432 and 153 ps (at least 15 ps); the tracking neighbour's dip 4.8, 4.5 and 6.9 mV (at most 50 mV); the smallest VSD of a follower current source 369, 155 and 586 mV (at least 100 mV); the held node's own change from 5 to 6 ns 0.03, 0.03 and 0.20 mV; and the interleaved SNDR of the record 61.5, 54.2 and 63.3 dB. The wake bench's smallest VSD at +FS with codes 0 and 127 is 340, 130 and 556 mV, and channel 0's first sample after the release, which no bench uses, lies 5.7, 40 and 16.8 mV from its steady state.

## Getting started

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice 45, Magic, KLayout, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this workplace, which judges every figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

On a fresh clone two commands do everything, each building what it needs (the netlists from the schematics, the drawn core's layout and its extraction):

```
make whole
make test
```

`make whole` runs the whole circuit at the typical corner on the drawn core's extraction and prints its figures (SFDR, hold error, power, settling and the third-harmonic terms, among others). `make test` runs the tests, some of which simulate the netlists. `make core` signs off the drawn core alone, `make signoff` runs every bench at every corner, and `.ci/run` does what CI does.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | Input, common mode 0.25 V, 0.5 Vpp differential full scale (0.125 to 0.375 V a side). No termination in the macro. |
| CLKP, CLKN | in | 1 GHz differential clock, common mode 0.6 to 0.8 V, at least 0.3 V amplitude a side |
| PD | in | Power-down, active high, asynchronous CMOS level. The benches hold it for 5 ns before each release. |
| IREF | in | 2 uA reference current sunk by the macro. It flows in power-down too. |
| TRIM[55:0] | in | Offset trim codes, seven bits a channel (TRIM[7k+6:7k] for channel k), static CMOS levels. Code 63 or 64 is nearest zero, and a higher code raises OUTP - OUTN. |
| OUTP[7:0], OUTN[7:0] | out | Held outputs, one pair per ADC, each for a 0.5 pF load. Settled within 0.5 mV from 5 ns after the channel's sampling edge until its next track begins, 6 ns after it, for any step between a channel's consecutive samples up to full scale (either direction) and any input up to the aggregate Nyquist. |
| READY, SYNC | out | Not built yet (esk_ctrl). SYNC will be one pulse per ring turn taken from a ring token and re-clocked, so that its rising edge follows channel 0's sampling edge by a fixed delay with a stated range, and it will be checked against S[0] in a transistor run that includes esk_ctrl. READY will rise a fixed number of cycles after wake-up, no earlier than the measured wake-up time. |

Channel k samples on the rising CK edge that moves the token from k+1 to k+2, and tracks again six edges later. Channel 0's first track after the release is one clock period long, because the token starts at T[0], and every later track lasts two. In power-down every switch holds and no DC current flows but the reference and the bias replicas. In SPICE the buses are flat names (TRIM0 to TRIM55, OUTP0 to OUTP7, OUTN0 to OUTN7).

## Design

| Block | View | Function |
|---|---|---|
| esk_clkrx | xschem | NMOS differential pair with a PMOS mirror load and an inverter chain that gives CK and CKB. PD turns off its tail and holds CK high, so that the ring's masters are closed in power-down. |
| esk_drv | xschem | One ring cell: a token flip-flop, whose master RST sets (cell 0) or clears (cells 1 to 7), and the re-clocked master/slave switch driver, whose D is T[k] or T[k-1]. RST holds the driver's own master output low, not only its output stage. |
| esk_tokfix | xschem | NOR of T[0..6] into cell 0, so any token state becomes one-hot within seven edges. T[0] and T[6] reach TIN0 through one gate, the others through three. T[7] carries a dummy load. |
| esk_rstsync | SPICE, kit cells | Holds the ring until the 8th CK edge after PD falls, with RST on a 16x buffer. |
| esk_sf | xschem | PMOS source follower in its own n-well, PMOS current source on VBP, power-down switch in the drain, rppd series resistor. |
| esk_tdac | xschem | 7-bit binary trim DAC that steers NMOS unit sinks between the two follower sources. The total is constant. |
| esk_bias | xschem | Sinks IREF and sets VBP, VBU and the receiver's tail bias. Replicas hold VBP and VBU in power-down and full-strength diodes return them at wake-up. |
| esk_ch | SPICE | One channel: two 10 um sampling switches, two hold capacitors, two followers and one DAC. |
| esk_pair | SPICE, drawn | Two adjacent channels with their drivers, drawn by `layout/esk_pair.tcl`. The whole-circuit benches simulate its extraction. |
| esk_feed | SPICE | Estimated equal-length tree on TopMetal1 that feeds INP, INN, CK and CKB to the four pairs (the kit's Rparasitic and cparasitic). |
| eskewsampler | SPICE | The macro: receiver, bias, reset release, token fix, feed trees, the top level's token wires (estimated) and four pairs. |

The leaf schematics are in `xschem/` with the reason for each size beside its device, and `make netlist` writes their netlists to `build/netlist/`. The levels above are in `spice/`.

While RST is high every switch gate is held low through the driver's output stage, and the driver's master output is held low too, so every CK-high phase under RST clears its slave and no switch pulse but the ring's own follows the release, at any clock phase. RST also sets the token master of cell 0 and clears those of cells 1 to 7, so the ring holds exactly one token at T[0] in power-down and under RST, however many edges the clock gives before the release. The masters are forced against their input gates only while the clock is low under RST, because the receiver holds CK high in power-down, and no current flows in power-down. The release is synchronous: the first edge after RST falls moves the token to cell 1, provided RST falls at least about 200 ps before that edge (it falls 240 to 520 ps after the previous edge). esk_tokfix repairs any state that an upset leaves.

The sampling switches are 10 um wide, not wider. The channel charge and feedthrough that a switch leaves on its hold capacitor at the sampling edge is a step of about 100 mV at 1.32 V, which the follower must slew after the edge, and the follower's Cgs then drags the floating hold node. The step grows with the gate drive and depends on the input, so a wider switch costs third harmonic at the high supply, and a narrower one costs track linearity at ss_cold.

Each hold node also has a replica of its switch, gate on VSS, from the other input. A switch that is off still couples its input to its hold node through its own metal and wiring (about 1.6 fF on the drawn core), which moved the held voltage by 6 mV peak to peak during the hold. With the replica, and with both input tracks of a channel drawn over the same span, that coupling reaches both hold nodes from both inputs and is common mode: 0.03 fF of differential coupling is left.

The follower drives its pin through a 276 ohm rppd resistor (296 ohm at wcs) into the ADC's 0.5 pF. With 1/gm that is 0.77 kohm, so an output that steps by full scale between a channel's consecutive samples settles within 0.5 mV by 5 ns after the edge, also at ss, 1.08 V and 85 C. The resistor sets no operating point, so it leaves the trim step, the headroom and the power as they were.

The trim DAC sinks its units from the follower sources rather than adding current to them, so it costs no headroom at the top of the follower stack. Its NMOS and PMOS steering switches share each bit's gate, so the DAC needs no inverters.

## Trim

Each channel's offset is trimmed once on the tester, with the inputs shorted at the 0.25 V common mode, by the production procedure in `eskewsampler/trim.py`. It writes all eight codes at once and reads all eight ADCs, and it needs no model of the DAC:

1. Read every channel at mid code (64) in two rounds, which must agree.
2. Read a probe code towards zero, at least 32 codes away and far enough to pass the channel's zero for a step of 0.2 mV a code, in one round. The two reads give the channel's step a code. A channel that moves the wrong way, or less than 0.1 mV a code (a stuck DAC), is refused by name.
3. Read the code that the step predicts to be nearest zero in two rounds. A read more than 2 LSB from the prediction is refused by name, because a mid or probe read taken too early shows there.
4. Step every channel that is not yet bracketed by one code towards zero, one round a read, until two adjacent codes read with opposite signs or the range ends. Bracketed channels hold their codes meanwhile. The code of the smaller offset is kept.
5. Raise an error naming the channel, its best code and its offset where the kept offset exceeds 0.5 mV. The DAC's step at a major carry can reach 1.34 LSB, so half an LSB is no pass mark.

A round on the tester averages 1024 samples of each ADC (8.2 us at 125 MS/s). One held sample carries 0.29 mV RMS of kT/C noise (differential, 100 fF), and the average brings it to 0.009 mV. Two rounds of a good channel then differ by 0.013 mV RMS, so the 0.1 mV agreement lies 7.8 sigma away, while 256 samples would refuse about one good die in 650. The noise left moves a kept offset by 2 % of the 0.5 mV pass mark, and a die's six or seven rounds take about 60 us of tester time.

Each read waits for a code write to settle, and its rounds must agree, by amounts that follow the process, supply and temperature of the test, not a corner's name. The wait is 1.4 times the settling measured at the nearest measured conditions that are no faster (`make trim-settle`), and the agreement 1.5 times the wander measured there, at least 0.1 mV:

| Conditions | Settled after a one-code write | Wait | Agreement |
|---|---|---|---|
| tt, 1.2 V, 27 C | 7.5 ns | 10.5 ns | 0.1 mV |
| tt, 1.32 V, 85 C and ff, 1.32 V, 85 C | 7.5 ns | 10.5 ns | 0.1 mV |
| tt, 1.08 V, -40 C | 24.5 ns | 34.5 ns | 0.1 mV |
| ss, 1.08 V, -40 C | 33.5 ns | 47.0 ns | 0.1 mV |

Conditions colder than -40 C or under 1.08 V are refused. The procedure's tests (`tests/test_trim.py`) hold it to known answers, among them a 1.34 LSB step at the 47/48 carry, a 3 mV step at mid code of either sign, a channel that moves the wrong way, a stuck channel, a mid read 1 mV off and reads with the noise of a single sample, and run it over 1000 seeded dice with the noise of 1024 samples a round.

## Layout

![esk_pair layout](doc/esk_pair_layout.png)

The drawn core esk_pair (135.38 um by 214.65 um, 29,060 um²) is made by one Magic script, `layout/esk_pair.tcl`, which reads every device size from the netlists and places the kit's PCells (made by KLayout one at a time, `layout/pcell.py`) before it draws the wires. Channel B is a translated copy of channel A, so the four placements in the macro are translations too. Within a channel the P and N halves are mirror images about the channel's axis: the switches and their cross-coupled replicas sit next to the input pair inside a guard ring with the hold capacitors, the followers and their current sources lie above with dummies at the row ends, and the DAC is on top. The drivers sit below the switches, with the output stage centred under them so that the S wire is short. INP, INN, CK and CKB enter on the core's centre line, and each branches to the two channels in mirror-image feeds behind VSS shields. Within each slice the feeds rise on Metal4 columns about the channel's axis, with a VSS column between each clock column and its input column: without it CK coupled 4.8 fF into INP and CKB 5.3 fF into INN, so every clock edge kicked the inputs differentially and each switch held part of the kick (4.4 mV of offset at tt). Both input tracks of a channel run over the same span, so that the off switches' feed-through reaches both hold nodes alike. The ring's nets (TIN, TPREV, CLRA, RST, RSTB and the tokens TA and TB) cross the pair on a band of Metal3 lines between the driver's NMOS and PMOS rows. Channel A's inputs leave on the left edge and channel B's token on the right edge at the height of TIN, so the pairs abut in a row at a 136 um pitch. `make layout-feeds` prints the feeds' capacitance to each channel and the P and N halves' capacitance, from flat extractions.

| Net (extracted, `make layout-feeds`) | Channel A | Channel B |
|---|---|---|
| INP feed | 16.42 fF | 16.43 fF |
| INN feed | 17.58 fF | 17.60 fF |
| CK feed | 17.59 fF | 17.55 fF |
| CKB feed | 18.12 fF | 18.04 fF |
| HP / HN (hold nodes) | 11.30 / 11.26 fF | 11.30 / 11.26 fF |
| SP / SN (follower sources) | 36.02 / 35.61 fF | 36.02 / 35.61 fF |
| OUTP / OUTN | 21.60 / 21.61 fF | 21.62 / 21.62 fF |
| S (switch gate) | 18.34 fF | 18.31 fF |

The extraction gives the token nets TA and TB 53 and 32 fF of wire. The top level adds its own estimate, the wires to the token repair at the macro's centre and T7's return from pair 3 to pair 0, so each token net carries 31 to 79 fF, and `benches/blocks/ring.sp` loads each token net with that (`doc/failures/core-token-wire-load.md`).

`make core` signs the core off alone (`signoff/core.toml`): zero DRC errors in the kit's KLayout deck, an LVS match, and the track bandwidth on `benches/core_bw.sp` around the extracted core. Magic writes every finger of a transistor as a device of its own, five times the schematic's count, so `layout/parallel.py` merges the parallel fingers of the extraction before it is simulated (the short ones as m copies of their average finger, which is the extraction exactly, the long DAC and bias units as one device of ng fingers). The merged netlist keeps every wire capacitance; on the core's first layout it gave the same bandwidth at ss_cold as the unmerged extraction (5.827 GHz both). `make layout-picture` redraws the picture above.

## Verification

Each bench is a plain ngspice deck in `benches/` around the whole macro (`benches/fixture.spice` holds the 50 ohm sources, the terminations, the trim codes, the 0.5 pF loads and the first usable sample), or a Python command bench that drives ngspice over its pipe. The macro's four pairs are the drawn core's extraction (`build/core/esk_pair.merged.spice`), and the trim and wake benches refuse a netlist whose pair is not extracted. The receiver, bias, token repair and reset release are schematics. A Python post script in `eskewsampler/post.py` turns each record into figures and refuses a missing or garbled record.

| Bench | Figures | Method |
|---|---|---|
| whole | hold_error_mv, sfdr_db, power_mw, settle_mv; also sndr_db, gain, bbm_ps, s_dip_mv, vsd_min_mv, hold_change_mv and the third-harmonic terms | Tone of 242.1875 MHz (31 cycles in 16 samples of a channel), 0.5 Vpp differential, 16 samples a channel from the first usable sample, outputs read 5.5 ns after each sampling edge. One gain, delay and offset are fitted to all channels. settle_mv is the largest change of any output from 5 to 6 ns after its sampling edge, and hold_change_mv that of the differential held node. The H3 terms are the held node 0.3 ns after the gate falls, its change to the read (a vector difference of the complex H3 bins) and the follower from held node to pin, each in dBc, with their amplitude sum. |
| settle | settle_fs_mv; also hold_fs_mv | A 62.5 MHz square wave of 0.5 V differential with 50 ps edges, so that every channel steps by full scale between consecutive samples, both ways. Each edge crosses 0.1 ns after a rising clock crossing at the pins, so it reaches one channel 0.2 to 0.5 ns before its switch opens and another inside its window from 5 to 6 ns. settle_fs_mv is the largest change of any output in that window over two samples a channel from the first usable sample, and the run is refused unless every channel steps by full scale each way. Trim codes 0 and 127 on alternate channels, where the DAC's node behind the follower source settles most slowly. |
| trim | offset_untrimmed_mv, offset_trimmed_mv, skew_rms_ps; also skew_max_ps, the LSB and range, and on stderr each channel's code, trimmed offset and skew | One transient a die: the production procedure (see Trim) with the inputs shorted at 0.25 V, a round being one sample of each channel, writing the codes through 10 kohm as a tester does, with the read wait and agreement of the corner's conditions. A 234.375 MHz tone (15 cycles in 8 samples of a channel) follows at the trimmed codes, and a sine fit per channel gives the timing deviations. |
| wake | wake_ns; also the bias errors at the first sample, the smallest gain, the followers' headroom and channel 0's first-sample error | +FS and -FS, released at 5.0 and 5.5 ns, trim code 0 on even channels and 127 on odd ones, run a turn at a time until the samples have held within 2 mV for three turns. Channel 0's first sample, after a one-period track, is left out of the wake-up and printed as first_track_error_mv. The run fails unless the two full scales differ by a gain of 0.75 to 1 in every channel, every gate pulses once every 8 ns, and no pulse but the ring's follows the release (channel 0's first track one period long). |
| bw | bw_ghz | The clock stops high after 20 periods, so that the ring's static latches hold two adjacent channels in track. A 1 ps differential input step follows, and the bandwidth comes from the impulse responses of the tracking channel's hold capacitors and the source EMF. The run fails unless exactly two adjacent gates are within 20 mV of VDD, the rest within 20 mV of VSS and CK within 20 mV of a rail. |
| pd | ipd_ua | PD held, clock running, supply and reference current averaged over eight clock periods after 20 ns. |
| core bw (`signoff/core.toml`) | bw_ghz | The extracted core alone, a token clocked in and the clock stopped high, the same step response. |

No bench uses a sample taken before the first usable sample, 28 ns, after which the bias and the ring's start move a held sample by less than 0.05 mV at every corner, and no bench uses channel 0's first sample after the release, whose track is one clock period long (`make first-sample`, below). The planted faults are `tests/faults/feed_trunk_ohms.patch` (a circuit slip, caught on the bandwidth row) and `tests/faults/layout_hold_cap_size.patch` (a layout slip, caught by LVS).

Every bench also prints ngspice's time points, Newton iterations and analysis CPU time of its run (`sim_points`, `sim_iterations`, `sim_cpu_s`), and the command benches their simulated time (`sim_ns`), for the CPU table in the bench times.

Make targets that run outside CI write their tables to `doc/results/`:

| Target | What it runs |
|---|---|
| `first-sample` | A DC input at +FS from the release, at every corner at reltol 1e-4, and each ring turn's largest distance from the final values at mid code and at codes 0 and 127. The first usable sample is 23.24, 28.24 and 24.24 ns at tt, ss_cold and ff_hot at mid code, and 35.24, 34.24 and 30.24 ns at codes 0 and 127. |
| `trim-settle` | The settling of a code write (every code to 0 or 127, and one code that toggles every bit) and the turn-to-turn wander of the reads, at the three corners and at tt process with -40 C, 1.08 V and with 85 C, 1.32 V. The trim's read timing is taken from it. |
| `trim-drift` | The nominal die and `DRIFT_DICE` mismatch dice trimmed at tt, 27 C, 1.2 V, then read with their codes held at -40 C, 1.08 V and at 85 C, 1.32 V. |
| `trim-codes` | Codes 0, 1, 126 and 127 at both ends of the swing. |
| `crossings` | Each block's testbench at the crossings of the specification's ranges. |
| `wake-phases` | The wake-up released at four phases of the clock and at two clock common modes, at ss_cold and ff_hot. |
| `sfdr-sweep` | Single-channel SFDR, the third-harmonic terms and the outputs' and held node's change from 5 to 6 ns, at nine tones from 101.6 to 476.6 MHz at ss_cold and ff_hot (`ONLY` picks cases, tt among them). |
| `skew-sensitivity` | Each driver and switch device's share of the sampling-instant sigma. |
| `skew-records` | The mismatch records, below. |

The simulator settings comparison is `python3 -m eskewsampler.sweeps settings`.

`make skew-records RECORD=tt` (30 mismatch samples), `RECORD=ss_cold` and `RECORD=ff_hot` (8 each) keep the mismatch records of trimmed offset and skew, a trim bench run a sample through `signoff sim` at seed 1 (other dice than the sign-off's eight), with their tables in `doc/results/` and histograms in `doc/`. Each record also gives the untrimmed offset's mean and sigma over every channel and the trim range's cover in sigma, (range - |mean|) / sigma, which the trim budget wants at 4.5 or more. `RECORD_JOBS` sets the samples run at once (2 by default), and `RECORDS=1` rewrites the table and histograms from the run kept in `build/skew-records/` without simulating.

| Record (extracted) | Dice finished | Trimmed offset, largest | Skew RMS | Untrimmed mean, sigma | Cover |
|---|---|---|---|---|---|
| ss_cold | 8 of 8 | 0.151 mV | 0.70 to 1.91 ps | -0.10 mV, 1.35 mV | 11.1 sigma |
| ff_hot | 8 of 8 | 0.244 mV | 0.69 to 1.62 ps | +0.55 mV, 3.95 mV | 5.3 sigma |
| tt (the CI run's eight dice) | 8 of 8 | 0.222 mV | 0.55 to 1.39 ps | +1.08 mV, 3.47 mV | 5.0 sigma |

The 30-sample record at tt has not been run yet, because it must include the control logic that replaces the reset release (`signoff/pending`, `skew_records`).

A mismatch sample is one draw of the kit's mismatch models at a fixed seed. `make trim-repeat` runs the mid-code read twice, as two ngspice processes with one header, and the two sets of offsets must be equal.

## Documents

- `doc/design_review.rst`: the review of the plan, each failing case with its fix and the run that covers it.
- `doc/bench_times.rst`: each bench's CPU time and the sign-off's sum.
- `doc/results/`: the tables of the make targets above.
- `doc/failures/`: a short note on each design failure met, with its cause and fix.

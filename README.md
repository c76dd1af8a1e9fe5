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
INP/INN ----------------------------->| 8 x esk_ch: NMOS switch, 100 fF cap_cmim,    |--> OUTP[k]/OUTN[k]
TRIM[7k+6:7k] ----------------------->| PMOS follower + rppd, 7-bit trim DAC         |    to ADC k
                                      +----------------------------------------------+
drawn core (esk_pair) = 2 x esk_drv + 2 x esk_ch, placed four times in the macro
```

## Results

Every figure comes from the schematic (no layout is drawn yet) in the CI run's whole sign-off of `signoff/eskewsampler.toml` on this revision, with the bench named in the row. A figure over mismatch samples gives the range of the eight samples' worst channels. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).

| Row | Specification's limit | Bench | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Held-sample error (function) | at most 8 mV | whole | 0.18 mV | 0.50 mV | 2.06 mV | met |
| Single-channel SFDR | at least 48 dB, extracted | whole | 69.5 dB | 56.0 dB | 48.6 dB | met on the schematic; extracted not run |
| Offset after trim | at most 1 mV, 8 samples | trim | 0.13 to 0.15 mV | | | met |
| Offset before trim (printed) | | trim | 2.1 to 5.8 mV | | | printed |
| RMS skew | at most 2 ps, 8 samples | skew | 0.88 to 1.53 ps | | | met |
| Wake-up to a settled sample | at most 40 ns | wake | 18.2 ns | refused | 17.2 ns | open: a runt track pulse at release at ss_cold |
| Track bandwidth | at least 1.5 GHz, extracted, ss_cold | bw | | 5.8 GHz | | met on the schematic; extracted not run |
| Active power | at most 30 mW | whole | 7.9 mW | | | met |
| Interleaved SNDR (stretch) | at least 44 dB, model | model | | | | model not built |
| Power-down current (stretch) | at most 10 uA | pd | 4.3 uA | | | met |

The model, the control logic (READY, SYNC) and the drawn core are not built yet, and `signoff/pending` lists them with every other open item. The trim measured an LSB of 0.28 to 0.32 mV and a range of at least +-18.1 mV in every sample. The whole bench also prints, at tt, ss_cold and ff_hot: break-before-make 218, 372 and 144 ps (at least 15 ps), the tracking neighbour's dip 7.9, 4.7 and 11.9 mV (at most 50 mV), and the smallest VSD of a follower current source 370, 157 and 585 mV (at least 100 mV).

## Getting started

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice 45, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this workplace, which judges every figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

Run the whole circuit at the typical corner (prints SFDR, hold error and power, among others):

```
make whole
```

Run the tests:

```
python3 -m pytest -q tests
```

`make signoff` runs every bench at every corner, and `.ci/run` does what CI does.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | Input, common mode 0.25 V, 0.5 Vpp differential full scale (0.125 to 0.375 V a side). No termination in the macro. |
| CLKP, CLKN | in | 1 GHz differential clock, common mode 0.6 to 0.8 V, at least 0.3 V amplitude a side |
| PD | in | Power-down, active high, asynchronous CMOS level |
| IREF | in | 2 uA reference current sunk by the macro. It flows in power-down too. |
| TRIM[55:0] | in | Offset trim codes, seven bits a channel (TRIM[7k+6:7k] for channel k), static CMOS levels. Code 63 or 64 is nearest zero, and a higher code raises OUTP - OUTN. |
| OUTP[7:0], OUTN[7:0] | out | Held outputs, one pair per ADC, each for a 0.5 pF load. Settled from 5 ns after the channel's sampling edge until its next track begins, 6 ns after it. |
| READY, SYNC | out | Not built yet (esk_ctrl). SYNC will be one pulse per ring turn taken from a ring token and re-clocked, so that its rising edge follows channel 0's sampling edge by a fixed delay with a stated range, and it will be checked against S[0] in a transistor run that includes esk_ctrl. READY will rise a fixed number of cycles after wake-up, no earlier than the measured wake-up time. |

Channel k samples on the rising CK edge that moves the token from k+1 to k+2, and tracks again six edges later. In power-down every switch holds and no DC current flows but the reference and the bias replicas. In SPICE the buses are flat names (TRIM0 to TRIM55, OUTP0 to OUTP7, OUTN0 to OUTN7).

## Design

| Block | View | Function |
|---|---|---|
| esk_clkrx | xschem | NMOS differential pair with a PMOS mirror load and an inverter chain that gives CK and CKB. PD turns off its tail and holds CK low. |
| esk_drv | xschem | One ring cell: a token flip-flop and the re-clocked master/slave switch driver, whose D is T[k] or T[k-1]. |
| esk_tokfix | xschem | NOR of T[0..6] into cell 0, so any token state becomes one-hot within seven edges. T[7] carries an equal dummy load. |
| esk_rstsync | SPICE, kit cells | Holds the ring until the 8th CK edge after PD falls. |
| esk_sf | xschem | PMOS source follower in its own n-well, PMOS current source on VBP, power-down switch in the drain, rppd series resistor. |
| esk_tdac | xschem | 7-bit binary trim DAC that steers NMOS unit sinks between the two follower sources. The total is constant. |
| esk_bias | xschem | Sinks IREF and sets VBP, VBU and the receiver's tail bias. Replicas hold VBP and VBU in power-down and full-strength diodes return them at wake-up. |
| esk_ch | SPICE | One channel: two switches, two hold capacitors, two followers and one DAC. |
| esk_pair | SPICE | Two adjacent channels with their drivers, the core that will be drawn. |
| eskewsampler | SPICE | The macro: receiver, bias, reset release, token fix and four pairs. |

The leaf schematics are in `xschem/` with the reason for each size beside its device, and `make netlist` writes their netlists to `build/netlist/`. The levels above are in `spice/`.

While RST is high every switch gate is held low through the driver's output stage, and cells 1 to 7 hold no token. Cell 0's set is deliberately weak (about 8 ns with the clock stopped), because a strong set fought the clock edge at ss_cold and left two tokens. While the clock runs under RST the token toggles in cell 0 alone, so the ring leaves reset one-hot at whatever clock phase RST falls, and channel 0 samples first at every corner. esk_tokfix repairs any state that an upset leaves.

The trim DAC sinks its units from the follower sources rather than adding current to them, so it costs no headroom at the top of the follower stack. Its NMOS and PMOS steering switches share each bit's gate, so the DAC needs no inverters.

## Verification

Each bench is a plain ngspice deck in `benches/` around the whole macro (`benches/fixture.spice` holds the 50 ohm sources, the terminations, the trim codes and the 0.5 pF loads). A Python post script in `eskewsampler/post.py` turns the deck's record into figures and refuses a missing or garbled record. The production trim procedure is `eskewsampler/trim.py`, and its bench `eskewsampler/trimbench.py` runs it against the transistor circuit.

| Bench | Figures | Method |
|---|---|---|
| whole | hold_error_mv, sfdr_db, power_mw; also sndr_db, gain, bbm_ps, s_dip_mv, vsd_min_mv | Tone of 238.28125 MHz (61 cycles in 32 samples of a channel), 0.5 Vpp differential, 32 samples a channel, outputs read 5.5 ns after each sampling edge. One gain, delay and offset are fitted to all channels. |
| skew | skew_rms_ps | The same tone, 16 samples a channel, a sine fit per channel at the known frequency. |
| trim | offset_untrimmed_mv, offset_trimmed_mv; also the LSB and range | The production procedure with the inputs shorted at 0.25 V. It makes four reads (mid code, a probe code, the computed code, its neighbour) in one transient, writing the codes between reads as a tester does, and each read must agree with itself within 0.05 mV over its last two rounds. |
| wake | wake_ns; also the bias errors at the first sample, vsd_min_mv and the smallest gain | PD released at 30 ns, DC input at +FS and -FS, trim code 0 on even channels and 127 on odd ones. The run fails unless both full scales differ by a gain of 0.75 to 1 in every channel and every gate pulses once every 8 ns. |
| bw | bw_ghz | The clock stops high after 20 periods, so that the ring's static latches hold two adjacent channels in track. A 1 ps differential input step follows, and the bandwidth comes from the impulse responses of the tracking channel's hold capacitors and the source EMF. The run fails unless exactly two adjacent gates are within 20 mV of VDD, the rest within 20 mV of VSS and CK within 20 mV of a rail. |
| pd | ipd_ua | PD held, clock running, supply and reference current averaged. |

Every transient starts in power-down, releases it at 5 ns (30 ns in wake), and uses no sample taken before 50 ns.

A mismatch sample is one draw of the kit's mismatch models at a fixed seed. The trim keeps its four reads in one transient, and `make trim-repeat` shows that separate ngspice runs keep the draw too: it runs the mid-code read twice, as two processes with one header at seed 3, and the two sets of eight offsets (-4.12 to +3.34 mV) were equal to within 0.000 uV. The same seed gave the same offsets as the sign-off's third trim sample.

## Documents

- `doc/design_review.rst`: the review of the plan, each failing case with its fix and the run that covers it.
- `doc/bench_times.rst`: each bench's time and the CI run's wall time.
- `doc/failures/`: a short note on each design failure met, with its cause and fix.

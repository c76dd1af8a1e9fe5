Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. The plan carries each
fix. A second reading of the plan and the specification added R2-1 and R2-2, and a reading of the
revised plan against the first cut's corner runs added R3-1 to R3-6. Rows C-1 to C-6 are faults
that the drawn core's extraction showed in the circuit itself, and R4-1 to R4-7 come from a review
of the drawn core against the specification and its landed records. The table keeps each case, its
severity, the fix, and the run that covers it with its latest result. Figures come from the
drawn core's extraction in the CI run of this revision unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - DR-1
     - serious
     - A NAND after the flip-flops races its two inputs at channel k's edge, so the tracking
       neighbour's gate dips by about 0.3 V at ss_cold and kicks 25 to 50 mV into the input.
     - A one-hot token ring T, and per channel a master/slave driver whose D is T[k] or
       T[k-1]. Its own output inverters drive the switch, and no gate follows it.
     - ``whole`` prints ``s_dip_mv`` and ``bbm_ps`` at every corner. At tt, ss_cold and ff_hot the neighbour's dip was 4.8, 4.5 and 6.9 mV (limit 50) and break-before-make 239, 432 and 153 ps (limit 15).
   * - DR-2
     - serious
     - The ring left reset two edges after power-down fell, inside the receiver's start-up. A
       runt edge that reaches one cell but not the next doubles or loses the token for good.
     - esk_rstsync holds the ring for 8 CK edges after PD falls, and esk_tokfix feeds cell 0
       from NOR(T[0..6]), so any token state becomes one-hot within 7 edges.
     - ``wake`` checks that every gate pulses once every 8 ns. The block testbench
       ``ring_recover`` starts the ring from all-zero and two-hot states. ``ring_recover`` made an empty ring one-hot after 1 edge and the worst two-hot state after 7, at tt, ss_cold and ff_hot (first cut). ``wake`` ran at every corner with no pulse but the ring's (see R3-2). The ring testbench gave no one-hot error at the three corners and at the five crossings (``make crossings``).
   * - DR-3
     - serious
     - A 2 uA diode cannot hold VBP and VBU against the release kick: 2 mV of output error
       takes 39 to 76 ns against the 40 ns row.
     - A replica at the same current density holds VBP and VBU in power-down, and a
       full-strength diode branch with bypass capacitance is on while PD is low.
     - ``wake`` at both full scales, every corner, with code 0 on even channels and 127 on odd
       ones (the DAC's total, and so its load on VBU, is the same at every code), prints
       ``vbp_error_mv`` and ``vbu_error_mv`` at the first sampling edge. VBP and VBU were 5.0 and 2.1 mV off at tt, 1.5 and 2.9 mV at ss_cold and 1.6 and 11.7 mV at ff_hot, and the samples settled within 2 mV 18.2, 19.7 and 17.7 ns after the release.
   * - DR-4
     - serious
     - Follower headroom at ss_cold and +FS summed to 1.075 V of 1.08 V, so the current source
       entered triode at every positive peak (a 48 dB spur).
     - The PD switch sits in the follower's drain. The trim DAC sinks current from the
       follower source, so it costs no headroom. VSD,sat of the source at most 0.10 V, VSG at
       most 0.60 V, sampled-node capacitance at most 160 fF, Ron at most 225 ohm.
     - ``whole`` prints ``vsd_min_mv`` and ``sfdr_db``, and ``wake`` prints ``vsd_min_mv`` at
       +FS with codes 0 and 127. ``whole`` gave 369, 155 and 586 mV of VSD at tt, ss_cold and ff_hot, ``wake`` 340, 130 and 556 mV at +FS with both end codes (measured once every channel has tracked), and the SFDR was 61.4, 54.1 and 64.5 dB.
   * - DR-5
     - serious
     - A skew budget of 1.44 ps RMS a channel exceeds the 2 ps row in 22 % of 8-sample runs.
     - Driver at most 1.0 ps and switch bandwidth at most 0.6 ps, 1.17 ps in all.
     - ``trim`` with 8 mismatch samples prints ``skew_rms_ps`` from its tone. The 8 samples gave 0.55 to 1.39 ps RMS; the largest single channel was 2.60 ps from the mean. The 8-die records gave 0.70 to 1.91 ps RMS at ss_cold and 0.69 to 1.62 ps at ff_hot, every die within the row; the 30-die record at tt is not run yet (listed, ``skew_records``).
   * - DR-6
     - serious
     - Six trim bits cannot hold both the step and the range over the follower's gm spread.
     - Seven bits a channel (TRIM[55:0]), LSB 0.25 to 0.5 mV, range at least +-12 mV.
     - ``trim`` prints ``lsb_min_mv``, ``lsb_max_mv`` and ``range_min_mv``. The 8 mismatch samples gave LSBs of 0.29 to 0.33 mV and ranges of at least +-18.5 mV at tt, and the records 0.237 to 0.264 mV at ss_cold (under the 0.25 mV bound in some channels, listed, ``trim_lsb_ss_cold``) and 0.341 to 0.367 mV at ff_hot. ``make trim-codes`` (codes 0, 1, 126 and 127 at both ends of the swing) gave LSBs of 0.28, 0.33 and 0.36 mV and ranges of at least +-17.8, +-20.8 and +-22.6 mV at ss_cold, tt and ff_hot, every step positive. The channel testbench at the crossings gave LSBs of 0.28 to 0.37 mV and ranges of at least +-17.9 mV.
   * - DR-7
     - serious
     - Runs shorter than wake-up read samples while the bias settled, which moved a sine fit by
       up to 0.67 ps.
     - Every transient releases PD at 5 ns and no figure uses a sample before the first usable
       sample, after which the bias moves a held sample by less than 0.05 mV (28 ns, measured at
       every corner). A trim read fails unless its two rounds agree within 0.05 mV.
     - ``make first-sample`` gave 23.24, 28.24 and 24.24 ns at tt, ss_cold and ff_hot (mid code,
       see R4-1). The nominal trim run on the schematic core (tt, no mismatch) gave a skew floor
       of 0.059 ps RMS. The rounds agree within 0.1 mV, not 0.05 mV (listed,
       ``trim_read_agreement``).
   * - DR-8
     - serious
     - In the bandwidth bench a stopped clock leaves CK mid-rail and the latches half open, so a
       switch gate at 0.8 V about triples Ron.
     - The clock stops high and the static latches hold two adjacent channels in track. The run
       fails unless those two gates are within 20 mV of VDD, the rest within 20 mV of VSS and CK
       at a rail. The .nodeset of the plan did not hold in the whole macro, whose operating point
       needs gmin stepping, so the bandwidth comes from a step response on the held state.
     - ``bw``. The test ``test_bw_check_on_the_transistor_ring`` runs the bench with CLKP = CLKN
       (refused) and with the clock stopped high (accepted). ``bw`` gave 4.63 GHz at ss_cold on the schematic (10 um switches), and 4.00 GHz on the macro with the drawn core's extraction in the CI run (4.40 GHz on the core alone).
   * - DR-9
     - serious
     - An 8-read trim search took CI to about 50 minutes before faults.
     - Four reads a channel, faults aimed at short benches, each bench timed.
     - The bench times (a document of this project) record each bench's CPU time. The trim
       makes its reads (six rounds with one neighbour read in every CI die) and its skew tone in
       one transient of 210.5 ns a die at tt. See R3-1 and R4-4.
   * - DR-10
     - minor
     - Outputs were promised 3 ns after the sampling edge, when a 0.25 V step is still 2 to
       8 mV off.
     - Outputs settle within 0.5 mV from 5 ns, and ``whole`` reads them 5.5 ns after the edge.
     - ``whole`` prints ``settle_mv``, the largest change of any output from 5.0 to 6.0 ns after
       its sampling edge, at every corner. On the extraction it gave 0.08, 0.04 and 0.17 mV at tt,
       ss_cold and ff_hot (limit 0.5), after C-5 and R4-7 (2.62, 2.56 and 2.95 mV before C-5).
       Full-scale steps are covered by R4-7.
   * - DR-11
     - minor
     - ``wake_ns`` compared each channel with its own late samples, so a frozen ring would pass.
     - The run fails unless both full scales differ by the channel's gain and every gate pulses
       once every 8 ns.
     - ``test_wake_refuses_a_frozen_ring`` and ``test_wake_refuses_full_scales_that_do_not_differ``
       pass.
   * - DR-12
     - minor
     - The SNDR stretch budget had no line for gain mismatch.
     - A 0.2 % gain-mismatch line.
     - The model bench will print each family of spurs. Not built yet (listed in
       ``signoff/pending``).
   * - R2-1
     - serious
     - The sfdr row is meant extracted, but ``whole`` includes the schematic esk_pair, so an
       extracted core that costs 3 dB at ss_cold would still print the schematic figure.
     - Once esk_pair is drawn, ``whole`` includes its extracted netlist in all four placements
       at every corner and fails when that netlist is missing. Until then the sfdr figure is
       a schematic one and says so.
     - ``whole``, ``bw``, ``wake`` and ``trim`` simulate the drawn core's extraction in all four
       placements, and the trim, wake and settle benches use it too. In the CI run SFDR
       was 61.4, 54.1 and 64.5 dB at tt, ss_cold and ff_hot, and the bandwidth 4.00 GHz at ss_cold
       (4.40 GHz on the core alone in ``signoff/core.toml``, with zero DRC errors and an LVS match).
   * - R2-2
     - serious
     - SYNC had no defined phase or source. Pulsed while T[0] is high, it would come 2 ns before
       channel 0's sampling edge, so an ADC would read 3.5 ns after sampling instead of 5.5 ns.
     - esk_ctrl derives SYNC from a ring token, re-clocked so that its rising edge follows
       channel 0's sampling edge by a fixed delay with a stated range, and a transistor run that
       includes esk_ctrl checks it against S[0].
     - Not built yet: esk_ctrl is listed in ``signoff/pending`` (``esk_ctrl_sync``).
   * - R3-1
     - serious
     - CI took 71 minutes and about 425 CPU minutes on 8 cores; on a 2-core machine it cannot
       finish within CI's 120 minutes.
     - The whole sign-off is held to 200 CPU minutes and 30 minutes of wall time on 8 cores.
       Records are cut to their figures (whole 16 samples a channel, the skew tone in the trim
       transient, wake run a turn at a time, pd 28 ns), no bench reads a sample before the
       measured first usable sample (28 ns), and simulator settings were compared with a tight
       reference at tt and ss_cold.
     - The bench times (a document of this project) keep each bench's CPU time, and ``.ci/run``
       prints the sum. The CI run of this revision took 117.2 CPU minutes for the whole sign-off
       (116.8 for ``signoff/eskewsampler.toml`` on the drawn core's extraction, 0.4 for
       ``signoff/core.toml``) and 20.4 minutes of wall time on 8 cores, the trim's eight dice 62 %
       of it. The earlier revision's runs took 201.6 and 273.1 CPU minutes on a machine that
       carried other work, so each bench now also prints its time points and iterations, which
       do not move with the load (R4-4).
   * - R3-2
     - serious
     - At ss_cold S[0] rose with S[1] at the release and was cut 0.6 ns later, because the
       driver's flip-flop ran under RST and only its output stage was held.
     - RST holds the driver's master output low (a series PMOS in its pull-up and an NMOS to
       VSS), so every CK-high phase under RST clears the slave.
     - ``wake`` at every corner, released at 5.0 ns (+FS) and 5.5 ns (-FS), refuses any switch
       pulse but the ring's own. On the extraction it settled 18.2, 19.7 and 17.7 ns after the
       release at tt, ss_cold and ff_hot in the CI run. ``make wake-phases``, before C-5 and C-6, released the extracted
       macro at 0.13, 0.37, 0.61 and 0.89 ns into a period at clock common modes 0.6 and 0.8 V at
       ss_cold and ff_hot: all 16 runs gave no pulse but the ring's and a one-period first track.
       The reset was changed on the way (C-2), because the earlier release counted on cell 0
       toggling on every edge under RST.
   * - R3-3
     - serious
     - At ff_hot the held node grew to -52 dBc of H3 by the read, and SFDR was 48.6 dB.
     - The switch's channel charge and feedthrough step the held node by about 100 mV at
       1.32 V, and the follower's slew after that step drags the floating node through its Cgs.
       The sampling switches are 10 um wide instead of 16 um (twice the follower current moved
       the term by 0.5 dB, the switch width by 15 to 20 dB).
     - ``whole`` prints the three terms and their sum at every corner. On the extraction in the
       CI run SFDR was 61.4, 54.1 and 64.5 dB at tt, ss_cold and ff_hot, and the terms (held node,
       change, follower, sum) -66.8, -60.5, -75.7 and -56.1 dBc at tt, -50.0, -55.9, -65.7 and
       -45.5 dBc at ss_cold, -74.2, -71.0, -78.2 and -64.4 dBc at ff_hot. At ss_cold the held-node
       term (the switch's track linearity at 1.08 V and -40 C), the change term and the sum miss
       their budget, and no switch width that keeps ff_hot above 52 dB meets them. At tt the change
       term misses -62 dBc since the feed shields of R4-6 (-63.5 dBc before), while the sum meets
       -52 dBc. Both are listed (``h3_terms``). ``make sfdr-sweep`` (schematic, before the reset and
       driver changes) gave 47.9 to 58.9 dB at ss_cold over 101.6 to 476.6 MHz and at least
       57.2 dB at ff_hot; on the present extraction the 476.6 MHz tone gives 48.0 dB at ss_cold and
       57.9 dB at tt (listed, ``sfdr_band_ss_cold``).
   * - R3-4
     - serious
     - A model fitted on schematic blocks and compared with an extracted reference misses its
       3 dB by the extraction's own cost.
     - The model's nonlinearity, gain and bandwidth come from a run of one core on the same
       view as the whole bench.
     - Not built yet: the model is listed in ``signoff/pending``.
   * - R3-5
     - serious
     - A straight input trunk tapped by the channels gives each channel one more pitch of wire,
       about 1.3 ps RMS across eight channels.
     - The drawn core takes INP, INN, CK and CKB on its centre line in mirror-image feeds, and
       the top level feeds the four cores through an equal-length tree (the kit's Rparasitic
       and cparasitic).
     - ``make layout-feeds`` on the drawn core: the feeds to channels A and B differ by at most
       0.08 fF (CKB, 17.50 and 17.42 fF), and the P and N halves by at most 1.10 %. The nominal
       trim run on the extraction in all four placements leaves 0.143 ps RMS of skew (at most
       0.238 ps, channel 7), against 0.059 ps on the schematic.
   * - R3-6
     - minor
     - The plan called the first S pulse after the release a two-period track; with the token
       at T[0] it is one period.
     - Wording fixed.
     - ``wake`` checks channel 0's first track (one period, full swing). The ring testbench
       gave first tracks of 518 to 816 ps and later ones of 1528 to 1816 ps over the corners
       and crossings.
   * - C-1
     - serious
     - The first layout ran the ring's nets to the core's top edge, so the token net TA carried
       158 fF, and with the top level's own token wires a token net reaches about 80 fF even when
       drawn short. The ring and the token repair were sized for 20 fF, and the extracted macro
       lost its token at every corner.
     - The ring's nets cross the pair on a Metal3 band between the driver's rows (TA 53 fF, TB
       32 fF extracted), the top level carries its token wires as estimates, the token inverter
       is 3 um and 4 um, and the token repair is rebuilt so that T[0] and T[6] reach TIN0 through
       one gate (failure note on the core's token wire load).
     - ``benches/blocks/ring.sp`` loads each token net with 31 to 79 fF and gives no one-hot
       error at tt, ss_cold and ff_hot. ``wake``, ``whole``, ``bw`` and ``trim`` simulate the
       extraction in all four placements.
   * - C-2
     - serious
     - The release counted on cell 0's token toggling on each of the eight edges under RST. One
       weak edge from the waking receiver, or a master node slowed by its drawn wire, left the
       token in cell 1 at ss_cold, so channel 1 and not channel 0 took the first sample.
     - RST clears the token masters of cells 1 to 7 and PD that of cell 0, the token repair holds
       TIN0 high under RST, the driver's NOR is held high under RST, and the receiver holds CK
       high in power-down, so the first edge after the release moves the token to cell 1
       whatever the clock did before (failure note on the ring starting one cell late). The plan's
       receiver row still says that power-down holds CK low; the design holds it high.
     - The ring testbench gives no one-hot error and no pulse at the release at every corner,
       and ``wake`` on the extraction checks channel 0's one-period first track at every corner
       (19.7, 18.2 and 17.7 ns to the settled sample at ss_cold, tt and ff_hot in the CI run of
       this revision). ``make wake-phases`` repeats the release at four phases.
   * - C-3
     - serious
     - With CK held high in power-down, the driver master's DMB had no path to either rail, and
       no operating point was found at ss_cold.
     - The DMB keeper is fed from VDD rather than from the RST-gated supply of the DM inverter
       (failure note on the floating latch in power-down).
     - The ring testbench and ``wake`` at ss_cold start from power-down with CK high.
   * - C-4
     - serious
     - At the release the driver master's input comes from RSTB, which settles 480 to 540 ps
       after an edge at ss_cold, not from T. With the drawn DMB and DM wires the driver missed
       the first edge, and on the drawn core every later track lasted one period at ss_cold.
     - TG3 is 2.5 um, the DM pull-up 4 um with its RST switch 8 um, the NOR 1.5 um with a 4 um
       footer, and the reset release flip-flop drives RST and RSTB through 16x buffers.
     - ``wake`` and ``whole`` at ss_cold on the extraction; the ring testbench's break-before-make
       stays 128 to 338 ps over the corners.
   * - C-5
     - serious
     - Each switch coupled its input to its hold node while off, 1.58 fF in the extraction (0.42 fF
       a finger edge of the switch's own metal, the rest wiring). The hold nodes followed the input
       by 6 mV peak to peak during the hold, and the outputs moved 2.6 to 2.9 mV between 5 and 6 ns.
     - A replica of each switch, gate on VSS, from the other input (XMDP, XMDN), so that the
       coupling is common mode. 0.22 fF of differential coupling is left (failure note on the
       outputs' settling on the drawn core).
     - ``whole`` at every corner (``settle_mv``, DR-10).
   * - C-6
     - serious
     - At ss_cold the drawn wires inside the driver (DN 14 fF, DMB 16 fF, DM 28 fF) left the master
       still moving 80 to 100 ps before the sampling edge, so each channel's instant followed its
       token wire. The channels' phases spread from -7.8 to +10.8 ps, and the record's SNDR fell to
       40.2 dB.
     - The NOR's series PMOS are 6 um and TG3 is 5 um, so that DN rises before CK falls and DM
       settles 272 ps before the edge (failure note on the sampling phases at ss_cold).
     - ``whole`` at ss_cold on the extraction: SNDR 54.2 dB and held-sample error 0.70 mV in the
       CI run (the phases lay within 0.45 ps in the run that checked the fix). The ring testbench
       gives no one-hot error at every corner.
   * - R4-1
     - serious
     - A faster bias wake was to move the first usable sample from 28 to about 15 ns, but channel
       0's first sample after the release (a one-period track) lies 4 to 37 mV off, and the ring's
       start pulls VBP and VBU for about 10 ns after the first gate rises.
     - The first usable sample is measured on the macro at every corner and is never before
       channel 0's second sample. No bench uses channel 0's first sample: the wake bench leaves it
       out of the wake-up and prints its error.
     - ``make first-sample`` at tt, ss_cold and ff_hot prints each ring turn's largest error at mid
       code and at codes 0 and 127. The first usable sample is 23.24, 28.24 and 24.24 ns at mid code
       (the benches' first sample is the one at 28.24 ns) and 35.24, 34.24 and 30.24 ns at codes 0
       and 127. ``wake`` prints ``first_track_error_mv``: 5.7, 40 and 16.8 mV at tt, ss_cold and ff_hot
       in the CI run.
   * - R4-2
     - serious
     - With half an LSB as the trim's pass mark, a channel at a major carry of the DAC (a step of
       1.34 LSB) cannot pass, and the local search raises errors on dice that meet the 1 mV row.
     - Neighbour reads continue until two adjacent codes read with opposite signs or the range
       ends, the smaller is kept, and an error names the channel, its best code and offset only
       where the kept offset exceeds 0.5 mV.
     - ``tests/test_trim.py`` with a 1.34 LSB step at the 47/48 carry (finishes) and a wider step
       (raises only beyond 0.5 mV). Every die finished in the CI run (8 at tt) and in the records
       at ss_cold and ff_hot (8 each), with trimmed offsets of at most 0.222, 0.151 and
       0.244 mV.
   * - R4-3
     - serious
     - One-round mid and probe reads remove the agreement check, and a mid read 1 mV off moves the
       computed code by 2 to 4 codes, past the neighbour read.
     - The mid read keeps two rounds. The probe read takes one, and the computed read (two rounds)
       is refused, naming the channel, where it lies more than 2 LSB from the probe's prediction.
     - Procedure tests with a mid read 1 mV off in one channel and in every channel (brackets or
       raises, never a silent wrong code), and with rounds that disagree (refused, naming each
       channel).
   * - R4-4
     - serious
     - The CPU plan did not add up: a trim die with neighbour reads takes about 205 ns, esk_ctrl as
       kit cells adds about a fifth to every transistor bench, and the same revision measured 201.6
       and 273 CPU minutes in two runs.
     - The bench times keep the plan's CPU table, with each bench's simulated ns, runs, CPU of
       the CI run, and ngspice's time points and iterations, which every bench now prints
       (``sim_points``, ``sim_iterations``, ``sim_cpu_s``). The trim die is 210.5 ns at tt. The
       levers of the next step (esk_ctrl co-simulated, the model's one-core run) are costed there.
     - The CI run took 117.2 CPU minutes for the whole sign-off and 20.4 minutes of wall time on
       8 cores, against the budget of 200 (the earlier revision's runs took 201.6 and 273 CPU
       minutes on a loaded machine). The bench times give each bench's share.
   * - R4-5
     - serious
     - Tests with 0.29 mV of read noise cannot pass reads whose rounds must agree within 0.1 mV.
     - A tester round averages 1024 samples of each ADC (0.009 mV of noise a round), and the
       procedure's tests use that noise.
     - ``test_1000_seeded_dice`` over 1000 dice drawn from the untrimmed distribution at tt
       (mean 5.0 mV, sigma 3.5 mV) and ff_hot (10.7 mV, 3.8 mV) of the core before the feed
       shields: at tt all within 0.5 mV and none refused, at ff_hot 95.9 % within 0.5 and 1 mV and
       4.1 % refused for an offset beyond the range, and no code leaves more than 1 mV without an
       error. ``test_single_sample_noise_is_refused`` reads with 0.29 mV of noise a round and is
       refused, naming the channel.
   * - R4-6
     - serious
     - The untrimmed offset grew with the corner (mean 5.0 mV at tt and 10.7 mV at ff_hot), so the
       trim range covered only 3.0 sigma beyond the mean at ff_hot, and a room trim did not hold
       1 mV over supply and temperature. The drawn core left 4.46 mV without mismatch at tt.
     - The cause was the clock feeds' coupling to the inputs: CK ran beside INP and CKB beside INN
       on Metal4 (4.8 and 5.3 fF), so every clock edge kicked the inputs differentially and each
       switch held part of the kick, more where the driver is faster. A VSS column between each
       clock and input column cuts that coupling to 0.09 to 0.14 fF (failure note on the drawn
       core's systematic offset).
     - The nominal trim run at each corner: 0.196, 0.481 and 0.594 mV at ss_cold, tt and ff_hot
       at mid code, which itself adds half an LSB (0.12 to 0.17 mV). Records: untrimmed offset mean
       -0.10 mV and sigma 1.35 mV at ss_cold (cover 11.1 sigma), +0.55 and 3.95 mV at ff_hot
       (5.3 sigma), and +1.08 and 3.47 mV over the CI run's 64 channels at tt
       (5.0 sigma). ``make trim-drift``: after a trim at 27 C and 1.2 V with its codes held,
       the nominal die reads -0.071 to +0.065 mV at -40 C, 1.08 V and 85 C, 1.32 V (-2.10 to
       +2.56 mV before the shields), and two mismatch dice -0.96 to +1.08 mV.
   * - R4-7
     - serious
     - The outputs were promised settled within 0.5 mV from 5 ns, but only a 242 MHz tone was run,
       whose steps stay under 0.1 V. A full-scale step settled to 0.67 mV at ss, 1.08 V, 85 C, and a
       476.6 MHz input moved the held node 0.39 mV and the outputs 0.55 mV from 5 to 6 ns.
     - Both input tracks of a channel run over the same span, so that the off switches'
       feed-through is common mode (0.03 fF differential), and the follower's series resistor is
       276 ohm instead of 710 ohm (failure notes on full-scale steps and on the outputs' settling).
     - ``settle`` (a full-scale square wave, codes 0 and 127) at every corner (row ``settle_fs``)
       and at ss, 1.08 V, 85 C (row ``settle_fs_ss_hot``): 0.25, 0.22 and 0.26 mV at tt, ss_cold
       and ff_hot and 0.38 mV at ss, 1.08 V, 85 C in the CI run (limit 0.5).
       The tone sweep prints the outputs' and the held node's change at every tone: at 476.6 MHz
       the outputs moved 0.167 and 0.046 mV and the held node 0.045 and 0.044 mV at tt and
       ss_cold (``make sfdr-sweep ONLY='tt:61 ss_cold:61'``).

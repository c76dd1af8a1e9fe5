Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. The plan carries each
fix. A second reading of the plan and the specification added R2-1 and R2-2, and a reading of the
revised plan against the first cut's corner runs added R3-1 to R3-6. Rows C-1 to C-6 are faults
that the drawn core's extraction showed in the circuit itself. The table keeps each case, its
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
     - ``whole`` prints ``s_dip_mv`` and ``bbm_ps`` at every corner. At tt, ss_cold and ff_hot the neighbour's dip was 5.2, 5.1 and 7.7 mV (limit 50) and break-before-make 251, 447 and 164 ps (limit 15).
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
       ``vbp_error_mv`` and ``vbu_error_mv`` at the first sampling edge. VBP and VBU were 8.7 and 0.2 mV off at tt, 1.9 and 3.8 mV at ss_cold and 7.4 and 9.5 mV at ff_hot, and the samples settled within 2 mV 18.2, 18.2 and 17.7 ns after the release.
   * - DR-4
     - serious
     - Follower headroom at ss_cold and +FS summed to 1.075 V of 1.08 V, so the current source
       entered triode at every positive peak (a 48 dB spur).
     - The PD switch sits in the follower's drain. The trim DAC sinks current from the
       follower source, so it costs no headroom. VSD,sat of the source at most 0.10 V, VSG at
       most 0.60 V, sampled-node capacitance at most 160 fF, Ron at most 225 ohm.
     - ``whole`` prints ``vsd_min_mv`` and ``sfdr_db``, and ``wake`` prints ``vsd_min_mv`` at
       +FS with codes 0 and 127. ``whole`` gave 369, 155 and 584 mV of VSD at tt, ss_cold and ff_hot, ``wake`` 338, 122 and 542 mV at +FS with both end codes, and the SFDR was 60.6, 52.6 and 62.0 dB.
   * - DR-5
     - serious
     - A skew budget of 1.44 ps RMS a channel exceeds the 2 ps row in 22 % of 8-sample runs.
     - Driver at most 1.0 ps and switch bandwidth at most 0.6 ps, 1.17 ps in all.
     - ``trim`` with 8 mismatch samples prints ``skew_rms_ps`` from its tone. The 8 samples gave 0.40 to 1.20 ps RMS; the largest single channel was 2.09 ps from the mean. The longer records are not built yet (listed, ``skew_records``).
   * - DR-6
     - serious
     - Six trim bits cannot hold both the step and the range over the follower's gm spread.
     - Seven bits a channel (TRIM[55:0]), LSB 0.25 to 0.5 mV, range at least +-12 mV.
     - ``trim`` prints ``lsb_min_mv``, ``lsb_max_mv`` and ``range_min_mv``. The 8 mismatch samples gave LSBs of 0.29 to 0.32 mV and ranges of at least +-18.2 mV. ``make trim-codes`` (codes 0, 1, 126 and 127 at both ends of the swing) gave LSBs of 0.28, 0.33 and 0.36 mV and ranges of at least +-17.8, +-20.8 and +-22.6 mV at ss_cold, tt and ff_hot, every step positive. The channel testbench at the crossings gave LSBs of 0.28 to 0.37 mV and ranges of at least +-17.9 mV.
   * - DR-7
     - serious
     - Runs shorter than wake-up read samples while the bias settled, which moved a sine fit by
       up to 0.67 ps.
     - Every transient releases PD at 5 ns and no figure uses a sample before the first usable
       sample, after which the bias moves a held sample by less than 0.05 mV (28 ns, measured at
       every corner). A trim read fails unless its two rounds agree within 0.05 mV.
     - ``make first-sample`` gave 23.2 ns at tt and ff_hot and 28.2 ns at ss_cold (mid code).
       The nominal trim run (tt, no mismatch) gave a skew floor of 0.059 ps RMS.
   * - DR-8
     - serious
     - In the bandwidth bench a stopped clock leaves CK mid-rail and the latches half open, so a
       switch gate at 0.8 V about triples Ron.
     - The clock stops high and the static latches hold two adjacent channels in track. The run
       fails unless those two gates are within 20 mV of VDD, the rest within 20 mV of VSS and CK
       at a rail. The .nodeset of the plan did not hold in the whole macro, whose operating point
       needs gmin stepping, so the bandwidth comes from a step response on the held state.
     - ``bw``. The test ``test_bw_check_on_the_transistor_ring`` runs the bench with CLKP = CLKN
       (refused) and with the clock stopped high (accepted). ``bw`` gave 4.63 GHz at ss_cold (10 um switches), and the drawn core's own bench 4.80 GHz extracted.
   * - DR-9
     - serious
     - An 8-read trim search took CI to about 50 minutes before faults.
     - Four reads a channel, faults aimed at short benches, each bench timed.
     - The bench times (a document of this project) record each bench's CPU time. The trim
       makes its four reads and its skew tone in one transient of 224.5 ns a sample. See R3-1.
   * - DR-10
     - minor
     - Outputs were promised 3 ns after the sampling edge, when a 0.25 V step is still 2 to
       8 mV off.
     - Outputs settle within 0.5 mV from 5 ns, and ``whole`` reads them 5.5 ns after the edge.
     - ``whole`` prints ``settle_mv``, the largest change of any output from 5.0 to 6.0 ns after
       its sampling edge, at every corner. On the extraction it gave 0.31, 0.23 and 0.21 mV at tt,
       ss_cold and ff_hot (limit 0.5), after C-5 (2.62, 2.56 and 2.95 mV before).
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
       placements, and the trim and wake benches refuse a netlist without it. In the CI run SFDR
       was 62.5, 53.1 and 61.9 dB at tt, ss_cold and ff_hot, and the bandwidth 4.16 GHz at ss_cold
       (4.54 GHz on the core alone in ``signoff/core.toml``, with zero DRC errors and an LVS match).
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
       prints the sum. The CI run of this revision took 273.1 CPU minutes for the whole sign-off (272.2 for ``signoff/eskewsampler.toml`` on the drawn core's extraction, 0.9 for ``signoff/core.toml``) and 50.3 minutes of wall time on 8 cores, with the trim's eight samples about two thirds of it. Every whole-circuit run took about 20 % longer than in the previous revision's CI run, which paired runs with and without the circuit changes of C-5 and C-6 do not explain (bench times). The budget is not met and is listed in ``signoff/pending``
       (``ci_time``, with the attempts: KLU, a trtol change within a stopped transient,
       breakpoints around the sampling instants, and the record cuts).
   * - R3-2
     - serious
     - At ss_cold S[0] rose with S[1] at the release and was cut 0.6 ns later, because the
       driver's flip-flop ran under RST and only its output stage was held.
     - RST holds the driver's master output low (a series PMOS in its pull-up and an NMOS to
       VSS), so every CK-high phase under RST clears the slave.
     - ``wake`` at every corner, released at 5.0 ns (+FS) and 5.5 ns (-FS), refuses any switch
       pulse but the ring's own. On the extraction it settled 18.2, 19.2 and 18.2 ns after the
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
       CI run SFDR was 62.5, 53.1 and 61.9 dB at tt, ss_cold and ff_hot, and the terms (held node,
       change, follower, sum) -66.5, -63.5, -76.2 and -57.7 dBc at tt, -50.1, -57.0, -65.6 and
       -45.9 dBc at ss_cold, -73.6, -63.4, -80.6 and -60.2 dBc at ff_hot. At ss_cold the held-node
       term (the switch's track linearity at 1.08 V and -40 C), the change term and the sum miss
       their budget, and no switch width that keeps ff_hot above 52 dB meets them; they are listed
       (``h3_terms_ss_cold``). ``make sfdr-sweep`` (schematic, before the reset and driver changes)
       gave 47.9 to 58.9 dB at ss_cold over 101.6 to 476.6 MHz and at least 57.2 dB at ff_hot
       (listed, ``sfdr_band_ss_cold``).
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
       (19.2, 18.2 and 18.2 ns to the settled sample at ss_cold, tt and ff_hot in the CI run of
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
     - ``whole`` at ss_cold: phases within 0.45 ps, SNDR 52.8 dB and held-sample error 0.91 mV on
       the extraction. The ring testbench gives no one-hot error at every corner.

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. The plan carries each
fix. A second reading of the plan and the specification added R2-1 and R2-2. The table keeps
each case, its severity, the fix, and the run that covers it with its latest result. Figures come
from the schematic (first cut, typical corner) unless a row says otherwise.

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
     - ``whole`` prints ``s_dip_mv`` and ``bbm_ps`` at every corner. At tt, ss_cold and ff_hot the neighbour's dip was 7.9, 4.7 and 11.9 mV (limit 50) and break-before-make 218, 372 and 144 ps (limit 15).
   * - DR-2
     - serious
     - The ring left reset two edges after power-down fell, inside the receiver's start-up. A
       runt edge that reaches one cell but not the next doubles or loses the token for good.
     - esk_rstsync holds the ring for 8 CK edges after PD falls, and esk_tokfix feeds cell 0
       from NOR(T[0..6]), so any token state becomes one-hot within 7 edges.
     - ``wake`` checks that every gate pulses once every 8 ns. The block testbench
       ``ring_recover`` starts the ring from all-zero and two-hot states. ``ring_recover`` made an empty ring one-hot after 1 edge and the worst two-hot state after 7, at tt, ss_cold and ff_hot. ``wake`` at ss_cold refused its run: channel 0's gate gives a 0.4 ns runt track pulse at release (listed in ``signoff/pending``). The release at four clock phases is not run yet.
   * - DR-3
     - serious
     - A 2 uA diode cannot hold VBP and VBU against the release kick: 2 mV of output error
       takes 39 to 76 ns against the 40 ns row.
     - A replica at the same current density holds VBP and VBU in power-down, and a
       full-strength diode branch with bypass capacitance is on while PD is low.
     - ``wake`` at both full scales, every corner, with code 0 on even channels and 127 on odd
       ones (the DAC's total, and so its load on VBU, is the same at every code), prints
       ``vbp_error_mv`` and ``vbu_error_mv`` at the first sampling edge. VBP and VBU were 7.8 and 0.55 mV off at tt and 6.2 and 10.5 mV off at ff_hot at the first sampling edge, and the samples settled within 2 mV 18.2 and 17.2 ns after the release. ss_cold is open (see DR-2).
   * - DR-4
     - serious
     - Follower headroom at ss_cold and +FS summed to 1.075 V of 1.08 V, so the current source
       entered triode at every positive peak (a 48 dB spur).
     - The PD switch sits in the follower's drain. The trim DAC sinks current from the
       follower source, so it costs no headroom. VSD,sat of the source at most 0.10 V, VSG at
       most 0.60 V, sampled-node capacitance at most 160 fF, Ron at most 225 ohm.
     - ``whole`` prints ``vsd_min_mv`` and ``sfdr_db``, and ``wake`` prints ``vsd_min_mv`` at
       +FS with codes 0 and 127. ``whole`` gave 370, 157 and 585 mV of VSD at tt, ss_cold and ff_hot, ``wake`` 340 mV (tt) and 543 mV (ff_hot) at +FS with both end codes, and the SFDR was 69.5, 56.0 and 48.6 dB.
   * - DR-5
     - serious
     - A skew budget of 1.44 ps RMS a channel exceeds the 2 ps row in 22 % of 8-sample runs.
     - Driver at most 1.0 ps and switch bandwidth at most 0.6 ps, 1.17 ps in all.
     - ``skew`` with 8 mismatch samples. The 100-sample record is not run yet. The 8 samples gave 0.88 to 1.53 ps.
   * - DR-6
     - serious
     - Six trim bits cannot hold both the step and the range over the follower's gm spread.
     - Seven bits a channel (TRIM[55:0]), LSB 0.25 to 0.5 mV, range at least +-12 mV.
     - ``trim`` prints ``lsb_min_mv``, ``lsb_max_mv`` and ``range_min_mv``. The DC run of codes 0,
       1, 126 and 127 at the crossings is not run yet. The 8 mismatch samples gave LSBs of 0.28 to 0.32 mV and ranges of at least +-18.1 mV. The channel's block testbench gave LSBs of 0.28, 0.33 and 0.36 mV and ranges of at least +-17.9 mV at ss_cold, tt and ff_hot, with every measured step positive.
   * - DR-7
     - serious
     - Runs shorter than wake-up read samples while the bias settled, which moved a sine fit by
       up to 0.67 ps.
     - Every transient releases PD at 5 ns and no figure uses a sample before 50 ns. A trim read
       fails unless its last two rounds agree within 0.05 mV.
     - The decks and ``eskewsampler.record``. The nominal skew floor is 0.03 ps (a nominal tt run of ``whole``, first 16 samples a channel).
   * - DR-8
     - serious
     - In the bandwidth bench a stopped clock leaves CK mid-rail and the latches half open, so a
       switch gate at 0.8 V about triples Ron.
     - The clock stops high and the static latches hold two adjacent channels in track. The run
       fails unless those two gates are within 20 mV of VDD, the rest within 20 mV of VSS and CK
       at a rail. The .nodeset of the plan did not hold in the whole macro, whose operating point
       needs gmin stepping, so the bandwidth comes from a step response on the held state.
     - ``bw``. The test ``test_bw_check_on_the_transistor_ring`` runs the bench with CLKP = CLKN
       (refused) and with the clock stopped high (accepted, 6.9 GHz at tt). ``bw`` gave 5.8 GHz at ss_cold.
   * - DR-9
     - serious
     - An 8-read trim search took CI to about 50 minutes before faults.
     - Four reads a channel, faults aimed at short benches, each bench timed.
     - The bench times (a document of this project) record each bench's time and the CI run's
       wall time. The trim makes its four reads in one transient, about 150 ns a sample instead
       of 288 ns.
   * - DR-10
     - minor
     - Outputs were promised 3 ns after the sampling edge, when a 0.25 V step is still 2 to
       8 mV off.
     - Outputs settle within 0.5 mV from 5 ns, and ``whole`` reads them 5.5 ns after the edge.
     - ``whole`` at every corner. At tt, ss_cold and ff_hot the neighbour's dip was 7.9, 4.7 and 11.9 mV (limit 50) and break-before-make 218, 372 and 144 ps (limit 15).0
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
     - Not built yet: the drawn core is listed in ``signoff/pending`` (``sfdr_extracted``).
   * - R2-2
     - serious
     - SYNC had no defined phase or source. Pulsed while T[0] is high, it would come 2 ns before
       channel 0's sampling edge, so an ADC would read 3.5 ns after sampling instead of 5.5 ns.
     - esk_ctrl derives SYNC from a ring token, re-clocked so that its rising edge follows
       channel 0's sampling edge by a fixed delay with a stated range, and a transistor run that
       includes esk_ctrl checks it against S[0].
     - Not built yet: esk_ctrl is listed in ``signoff/pending`` (``esk_ctrl_sync``).

Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete cases
through it. A second review of the plan later added two cases on the sequencer (S1, S2), and a
review of the remaining plan after the first cut added R10 to R13 on the drawn blocks, the
matching and the sequencer's READY. Every finding is listed here with the case that failed, its
severity, the fix in the design and the run that covers it. Figures quoted come from the runs
named in the last column, made on 2026-12-25, on the schematic for R1 to R9 and with casc_bias
and dist extracted for R10 to R13, S1 and S2. The fourth round has its own table below, and the
figures marked as since the fourth round come from runs made on 2026-12-26 with casc_bias and
dist extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R1
     - high
     - After a sleep with VBPC parked at VDD, no current reaches IREF, VBN stays at 0 and the
       enabled core sits at zero current.
     - Sleep parks VBPC at VSS and VBNC at VDD, the conducting rails. casc_bias had a start-up
       that sensed a dead VBN and pulled VBPC down, in DC; since the third round VBPC's column
       is fed from VBP instead, so a dead VBN cannot hold VBPC up (R15), and KICK pulls VBPC
       and VBNC's column down during the kick. bm_bias has its own DC start-up, preset asleep so that it fires at every wake.
       A kick on VBA was tried and dipped I_R by 4.5 to 9 % when it ended, so bm_bias has no
       KICK port since the fourth round (R26).
     - ``wake`` row at every corner. ``make review-r1``: the operating point seeded with VBPC
       at VDD and VBN at 0 reaches 4.99, 4.59 and 5.46 uA (typical, slow, fast), and after a
       brown-out from 3.6 V to 1.0 V and back with EN high the lowest output returns to
       4.993 uA at typical.
   * - R2
     - high
     - An output stack closed at slow and cold runs out of headroom at the fast corner, where
       V_Dsat is about 1.5 times larger and the untrimmed current is 5.5 uA.
     - The stack was sized at the fast corner. Since the third round the cascode gates sit a
       set margin of 127 to 160 mV above V_Dsat1 (R14).
     - ``compliance`` row at every corner.
   * - R3
     - high
     - A wake figure taken against each output's own final value passes a core that never
       wakes.
     - The wake bench compares every output with its own current before the sleep, and prints
       no figure when an output is still outside 1 % at the end.
     - ``wake`` row. The planted fault ``cut_casc_start`` removes the casc_bias start-up and
       KICK from the schematic and the layout. It is not caught, because the parked cascode
       gates still woke the extracted core in 2.35 us at slow_2p7V_m40C (1.69 us intact), and
       the seeded operating point of R1 still reaches full current. Since the third round it
       cuts the kick from the redesigned casc_bias and aims at the 2 us row ``wake_2us`` (P3),
       which catches it since the fourth round.
   * - R4
     - medium
     - With VDDD at 0 V both shifter inputs are low and the latch holds its state, so the macro
       can stay awake, or wake at random when VDD ramps with VDDD absent.
     - Since the fourth round one VDDD-good gate, ``vddd_good``, passes the EN shifter's
       output to pwr_ctl only while VDDD is above 0.78 to 0.95 V (R28). It is armed by that
       output, so it draws nothing asleep, and it holds the enable off whatever state the EN
       latch powered up in. The shifters keep their state while VDDD is at 0 V.
     - ``make review-r4``: with VDDD stepped to 0 V and back at 3.6 V, the macro draws
       0.39 nA (slow) and 4.4 nA (fast) while VDDD is off and returns to its currents. VDD
       ramped with VDDD at 0 V keeps EN_H under 79, 104 and 52 mV (typical, slow, fast) and
       ends at 0.34, 0.27 and 4.2 nA. ``vddd_ramp``: an EN latch made to power up set leaves
       EN_H under 3 mV.
   * - R5
     - medium
     - The shifter sized at 2.7 V fails to flip at ss, -40 C with VDD 3.6 V and VDDD 1.08 V.
     - The pull-downs are sized against the cross-coupled loads at that point.
     - ``make review-r5``: at ss, -40 C, VDD 3.6 V and VDDD 1.08 V the shifter rises in
       7.5 ns and falls in 0.9 ns, and the whole macro wakes in 1.37 us there.
   * - R6
     - medium
     - A clocked trim store never loads while the clock is stopped.
     - There is no trim store. The TRIM pins drive their shifters directly and the sequencer
       has no path to them, so a code written with the clock stopped reaches the ladder at
       once (see S1).
     - The logic bench writes code 22 with CLK stopped before EN rises and finds every output
       at code 22's current after the wake, on the model. The trim search steps the code at
       the pins on the transistors at every corner (``accuracy`` row, ``make trim``). The trim
       bench is not run through the sequencer, because TRIM does not pass through it.
   * - R7
     - medium
     - Sink loads returned to VDD add their current to I(VDD), so the active figure reads
       about 20 uA high.
     - The sink loads hang on their own bench supply at the same voltage, and ipd is read in
       the last 5 us of the sleep.
     - ``make review-r7`` prints both readings from one run: 26.8 uA with the sink loads on
       their own supply and 46.8 uA with them on VDD at typical, which differ by the four
       sink currents.
   * - R8
     - medium
     - Matching devices of 130 um2 at gm/I near 6 need L beyond the model range.
     - The matching budget is 0.7 % with L of 10 um or less.
     - ``matching_sinks`` and ``matching_sources`` rows, 30 fixed-seed samples.
   * - R9
     - medium
     - A plain bisection can stop one whole trim step from the target.
     - The search compares the two neighbouring codes and keeps the nearer.
     - The trim tests with a current between two codes, both ways; the ``accuracy`` row.
   * - R10
     - high
     - Once casc_bias and dist are simulated from their extraction, a planted fault that
       patches only ``spice/dist.sp`` or ``spice/casc_bias.sp`` reaches no row, or breaks the
       layout match, which is a crash and no catch.
     - A circuit fault in a drawn block patches the schematic and the layout script together
       and is rebuilt with ``make layout``, so both views match and the extraction carries the
       slip. ``cut_casc_start`` now removes the start-up from both views of casc_bias.
     - ``dist_sink_gate`` (one sink's cascode gate on VBN in both views, caught by the
       ``dist_dc`` row at every corner) and ``dist_open_vbn`` (a VBN link left out of the
       dist script alone, caught by LVS) in ``signoff/dist.toml``. ``cut_casc_start`` in
       ``signoff/wattle.toml`` is caught by ``wake_2us`` (P3). ``dist_sink_width`` (ISNK2's mirror devices
       8.6 um wide in both views, apart from the branch that the model reads) is caught by the
       ``model_agreement`` row.
   * - R11
     - medium
     - The four outputs are identical, so a swapped output or a finger order that puts both
       fingers of one output at one end passes LVS, and neither a capacitance-only extraction
       nor a random-mismatch run carries a finger's position.
     - The project's own check on the built GDS (``layoutcheck.centroid``) extracts it with
       Magic, groups the fingers of each matched row by output and requires each output's
       centre within half a finger pitch of the row's centre and a dummy at each row end. The
       extracted matching figure covers random mismatch only.
     - ``tests/test_centroid.py`` (a centred row passes, a swapped order and a missing end
       dummy fail, a missing or garbled GDS fails) and ``make layout-check`` on both drawn
       blocks in ``make test``.
   * - R12
     - medium
     - In strong inversion the threshold part of a pair's current error goes as 1/L and not
       with W, so 0.6 % at slow and cold would need about 400 um2 a device by area alone,
       6 to 7 pF on VBN.
     - Each mirror M1 is two devices in series at the same gate area (sinks 2 x 8u/8u,
       sources 2 x 14u/3.5u), which doubles V_ov and halves the threshold term. The
       casc_bias replicas follow the new density. The 1 % knee moved from 0.25 to 0.35 V at
       slow and from 0.31 to 0.46 V at fast.
     - ``make mc300`` at slow_2p7V_m40C on the schematic: sinks 0.446 %, sources 0.413 %
       (0.805 % and 0.677 % before), and with the core extracted 0.484 % and 0.365 %. The
       matching rows at three corners and ``make knee``.
   * - R13
     - medium
     - READY counts CLK cycles from EN and never sees the core. During a slow power-up with
       EN high, or a brown-out, READY can be high while the outputs are near zero.
     - RST_N must be held low from power-up and while VDD is below 2.5 V (the chip's supply
       supervisor), which the README and the datasheet state. Every output holds 1 % down to
       2.32, 2.37 and 2.26 V (typical, slow, fast, since the fourth round), so the
       threshold sits at least 0.13 V above that and 0.2 V below the specified minimum. READY
       is gated by the clear, and falls 0.69 ns after EN or RST_N on the routed sequencer at the
       slow Liberty corner.
     - ``ready_guard`` row of ``signoff/wattle.toml`` (the sequencer in Icarus through d_cosim
       beside the extracted core, through a power-up with EN high, a sleep and wake with CLK
       stopped and a brown-out to 1.0 V): READY is never high with EN high while an output is
       outside 1 %. READY rises 6.8, 6.2 and 7.6 us after the outputs settle on the power-up
       and 3.6, 3.5 and 3.6 us after them on the wake, and falls 8.9, 8.7 and 10.4 us before
       the first output leaves 1 % in the brown-out. At the sleep edge READY and the outputs
       fall together (READY 0.3 to 1.0 ns later), so a user must take EN low as not ready.
       With the supervisor at 1.8 V the bench counts 42.5 us of READY ahead of the outputs
       (``python3 -m logic.seqloop --supervisor-v 1.8`` at typical, before READY was gated).
   * - S1
     - high
     - A trim latch that is transparent only while EN is low never loads when EN is tied high
       at power-up, and ignores codes changed while awake, so a tester stepping TRIM reads
       the same current at every code.
     - The sequencer does not store the trim code. Its ports are CLK, RST_N, EN and READY,
       and the TRIM pins go straight to their level shifters.
     - The logic bench changes TRIM from 22 to 10 while awake and finds every output at code
       10's current, on the model. The ``ready_guard`` bench powers up with EN high and the
       outputs reach their code 16 value at every corner. These checks watch the trim path
       itself, so a store added to it later would be caught. No fault of the sequencer can
       reach them, because the sequencer has no trim path.
   * - S2
     - high
     - A READY counted in CLK cycles keeps its state when CLK stops and EN falls, so READY is
       already high at the next wake.
     - READY, its counter and the two-flop EN synchroniser clear asynchronously while EN or
       RST_N is low, and READY is also gated by that clear. The highest CLK is 50 MHz, and
       READY rises 258 cycles after EN (5.16 us at 50 MHz).
     - The logic bench sleeps and wakes with CLK stopped: READY falls 2.4 ns after EN, stays
       low through the next wake until the count, and rises 5.16 us after EN. The planted
       fault ``ready_no_async_clear`` (READY cleared only on a CLK edge) is caught by the
       ``logic_bench`` row.

Third round: the built circuit
------------------------------

Once every locked row was met with casc_bias and dist extracted, the built circuit, its layouts,
logic and model were read again, and the revision that followed was read once more before any
change (P1 to P4). The findings on the core and the logic are below. R22 (the model beyond its
fitting point) is not fixed yet and is listed for the next revision. Figures come from
``signoff run signoff/wattle.toml`` of 2026-12-25 on this tree unless a line names another run,
with casc_bias and dist extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R14
     - high
     - The realised margin V_DS1 - V_Dsat1 was 0.38 V (slow) to 0.49 V (fast) where 116 mV
       was stated, and XMN2R left saturation at fast, because the replica was a diode at four
       times the mirror density while the outputs' M2 run in weak inversion.
     - Each cascode gate is set by one column of casc_bias: a copy of M2 at M2's own density
       as a diode, the margin resistor (30 or 24 rppd units), and a series copy of M1 at 0.91
       of the mirror's density, which works in triode. Each column is fed from its own mirror
       line, so the column and its feed rise together at a wake.
     - ``margin_sinks``, ``margin_sources`` (80 to 200 mV), ``saturation_xmn2r`` and
       ``saturation_xmp2r`` (0 mV or more) at every corner, from the ``margin`` bench. Worst sink margin 154, 159 and 141 mV, worst source 146, 160 and 127 mV (typical, slow, fast); XMN2R 371, 479 and 251 mV and XMP2R 448, 572 and 303 mV above V_DSsat.
   * - R15
     - medium
     - The DC start-up MSU1 to MSU4 drew 0.8 to 1.2 uA, and a nodeset that reached full
       current with and without it proved nothing, because a nodeset is only a first guess.
     - MSU1 to MSU4 are removed. VBPC's column is fed from VBP, so a dead VBN no longer holds
       VBPC up. The kick devices XMSUK and XMNK stay.
     - ``zero_state`` (a transient released from an ``.ic`` that holds VBPC at VDD and VBN at
       0) and ``late_vdd`` (VDD ramped in 2 and 200 us after VDDD and EN are up), run by
       ``make review-r1``. The released zero state reaches full current at every corner (lowest output after 2 ms 4.99, 4.59 and 5.45 uA); the late ramps end at 4.59 and 4.46 uA (slow, 2 and 200 us) and 5.45 and 5.39 uA (fast). Active current is 30.6 uA at typical.
   * - P3
     - high
     - Without the kick the wake at slow is about 2.3 us, over the specification's stretch
       row of 2 us, and a stretch row's miss catches no planted fault.
     - The kick stays, and the 2 us wake is the project's own row ``wake_2us``.
     - The planted fault ``cut_casc_start`` cuts the kick devices (XMSUK, and since the fourth
       round XMNKD and XMNK) from the schematic and the layout. In the third round it was
       missed (1.90, 1.90 and 1.95 us without the kick). Since the fourth round, with the gate
       capacitors on VBPC and VBNC, the core wakes without the kick in 2.87, 2.25 and 3.04 us
       (typical, slow, fast) against 1.38, 1.82 and 1.55 us intact, so ``wake_2us`` catches it.
   * - P1
     - high
     - A 0.3 V knee needs 2.6 times the sink W/L and 5.6 pF on VBN.
     - No knee target below V_Dsat1 + 50 mV. The series M1 stays.
     - ``make knee``: sinks 0.39, 0.34 and 0.46 V, sources 0.34, 0.29 and 0.41 V (typical, slow, fast), each within V_Dsat1 + 50 mV.
   * - P2
     - medium-high
     - A copy of M1 at the outputs' own density has no defined V_DS, and a small mismatch
       moves it by 0.4 V.
     - The M1 copy runs at 0.91 of the mirror density, in triode.
     - The ``margin`` bench at 30 samples at slow: the margins stay between 135 and 176 mV and both reference cascodes at 466 mV or more. ``make mc300`` with the redrawn dist: pair sigma 0.469 % (sinks) and 0.390 % (sources).
   * - R16
     - medium-high
     - The output changed by 1.0 %/V of VDD at 100 kHz and 8 to 9 %/V at 1 MHz (typical),
       because VBP has about 80 fF to VSS and its diode's 1/gm is about 33 kOhm.
     - Every PMOS cascode is 10u/1u in two fingers instead of 40u in four, which cuts each
       source's drain capacitance to the VDD well from 12 to 3 fF, and dist draws the source
       gate line VBPF apart from VBP, with VDD guard lines on the same metal that keep its
       capacitance to VSS at 0.014 fF. A filter from VBP to VBPF (a long PMOS whose gate rides
       on VDD, bypassed from every wake on its own timer) was tried in three forms, recorded
       in ``doc/failures/vbp-filter-*.md``. None is fitted, so VBPF is tied to VBP.
     - ``psrr_100k`` (0.5 %/V) and ``psrr_1meg`` (2 %/V) at every corner, from the ``psrr``
       bench. Not met: 0.91, 1.02 and 0.82 %/V at 100 kHz and 7.5, 8.7 and 6.7 %/V at 1 MHz (typical, slow, fast). The filter met the 100 kHz row (0.34, 0.40 and 0.31 %/V) but missed 1 MHz (2.9, 3.2 and 2.7 %/V) and broke the power-up of the ``ready_guard`` bench, and a 20 us bypass broke its brown-out return at fast, so the filter is not fitted and both rows stand in ``signoff/pending``. The smaller PMOS cascodes and the guarded VBPF line stay. Since the fourth round both rows are met, with another filter (R24).
   * - P4
     - high
     - A filter bypassed only during KICK leaves the wake at about 14 us.
     - The tried filter had its own timer of 2.3 to 2.9 us from EN, with a release step under
       0.6 mV and VBPF parked at VDD asleep; it kept the wake at 1.60 to 1.87 us.
     - ``wake`` and ``wake_2us`` rows. The filter is not fitted. Wake 1.65, 1.81 and 1.54 us.
   * - R17
     - medium-high
     - Every A half sat left of its row and every B half right, so S0's effective centre was
       1.4 pitches (sinks) and 1.9 pitches (sources) off the reference's.
     - Each series half is two parallel fingers, the A halves and the B halves in rows of their
       own, each group's two fingers mirrored about the row's centre, with a dummy at each row
       end. VBN comes down a column past the right-hand end dummies.
     - ``make layout-check``: every half of every group at 0.000 pitch off its row's centre,
       in dist and casc_bias.
   * - R18
     - high
     - The centroid check passed a swap of two outputs' B halves and a reversed finger, and took
       stacked halves as equal.
     - Each drawn block's script writes the placement it intends, and the check compares every
       extracted finger with it (instance by its nets, orientation, place, length and width),
       centres each half of each group apart within a twentieth of a pitch, and needs a
       tied-off dummy at each row end.
     - ``tests/test_centroid.py``: the known placement passes; the swap of S0B with S1B, a
       reversed finger, a missing end dummy and a missing finger fail; a missing layout,
       placement or schematic stops the check.
   * - R19
     - high
     - A VDDD dip to 0.6 V with VDD good put the core asleep through the shifters' VDDD-good
       gate, while READY stayed high.
     - ``en_sense`` reads the core's enable back on VDDD (AWAKE), with no static current, and
       the sequencer holds READY low and clears its count while AWAKE is low.
     - ``ready_guard`` row, whose bench dips VDDD to 0.6 V and back. 0 us at every corner;
       since the fourth round READY falls 10.8, 9.5 and 15.0 ns before the first output
       leaves 1 % (typical, slow, fast).
   * - R20
     - high
     - The benches restarted CLK before EN rose, the reset test only sampled where READY was 0
       by construction, and a count one short or a one-stage synchroniser passed.
     - CLK starts after EN in both benches, the reset test starts from unknown flops and
       requires READY low up to edge 257 and high from edge 258, and the logic bench checks
       the exact edge.
     - Planted faults ``ready_count_short``, ``ready_one_stage_sync``, ``ready_no_count_reset``
       and ``ready_no_async_clear`` (``logic_bench``) and ``ready_sync_clear``
       (``logic_reset``), all caught. A zero-delay RTL run cannot show metastability, so the
       one-stage synchroniser is caught by its lost cycle only.
   * - R21
     - medium
     - EN and RST_N to READY were false paths, with no load, driving cell or clock uncertainty,
       a hold buffer sat inside the synchroniser, and the die was 150 x 150 um.
     - A maximum delay of 1 ns from EN, RST_N and AWAKE to READY, driven by sg13g2_buf_2 into
       30 fF, clock uncertainty of 0.3 ns (setup) and 0.1 ns (hold), no cell allowed between
       the synchroniser flops, and a die of 43.2 x 41.6 um with a grid of its own.
     - ``flow_setup``, ``flow_hold``, ``flow_violations`` and the project's own
       ``flow_synchroniser`` row. No violation, no cell in the synchroniser, setup slack 0.307 ns (the path to READY, 0.69 ns long at slow), hold slack 0.026 ns.
   * - R23
     - low
     - The VBN link ran over S0B's channel, and a TRIM change while awake left outputs outside
       1 % with READY high.
     - VBN is routed past the end dummies. The datasheet states that TRIM is to be written
       while EN is low, and that a change made while awake reaches the outputs through the
       gate filter, so it settles within 1 % only microseconds later.
     - The redrawn dist; ``benches/review/trim_step.sp`` (``make review-r23``).
   * - R22
     - medium
     - The model matches the transistors only at its fitting point.
     - Not fixed in this revision. It is the next revision's work.
     - none yet

Fourth round: the built third revision
--------------------------------------

With the third revision built, two reviewers read the analog core as transistors and the
layouts, logic and documents against a fresh run, and one more read the fourth revision of the
plan (Q1 to Q5; Q4 and Q5 are covered under R28 and R29). Figures come from
``signoff run signoff/wattle.toml`` of 2026-12-26 on this tree unless a line names another run,
with casc_bias and dist extracted and the other blocks as schematics. R22 stays open for the next
revision.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R24
     - high
     - No drawing of vi_ladder alone met the 1 MHz row: five paths added up (VBP to VSS about
       62 fF, VBN to VDD 13 fF, VBPC and VBNC moving 24 % and 17 % of the ripple, VR moving
       13.2 mV per volt, the source drains).
     - Each path has its budget and a row of the project's own, printed by the ``psrr`` bench.
       VBP: the IREF wire estimate is the 2 fF budget of a guarded route, the pass device is
       4u/1u (9 fF down to about 3 fF), dist's VBP track runs between VDD guards, and the
       10 fF that no part held was VR's own ripple, which moved the pass current by 55 nA per
       volt. VBN: VSS guards beside it in dist, a
       4u/0.5u XMP2C with no Metal2 on its drain, casc_bias redrawn so that lines that follow
       VDD never face lines that follow VSS. VBPC and VBNC: gate capacitors to their own rails
       (XMCP 0.6 pF, XMCN 0.13 pF). VR: less capacitance on VBA and more loop gain in vi_amp
       at 1 MHz. Midway through this work the 1 MHz row read 1.84, 2.22 and 1.60 %/V, so the
       sources' and the PMOS copy's gates sit on VBPF, filtered from VBP by ``gate_filter`` (a
       weak-inversion PMOS of 3.5 to 5.7 MOhm against the line's 1.1 pF to VDD), bypassed
       asleep, through every power-up and until the V-to-I loop has held VR for 9 to 16 us
       (``doc/failures/gate-filter-power-up.md``).
     - ``psrr_100k`` 0.19, 0.24 and 0.16 %/V and ``psrr_1meg`` 0.83, 0.95 and 0.73 %/V
       (typical, slow, fast), and with the filter bypassed 0.18, 0.22 and 0.16 and 1.47, 1.60
       and 1.28 %/V (``psrr_100k_bypassed``, ``psrr_1meg_bypassed``). ``budget_vbp_vss``
       5.68, 6.52 and 5.42 fF (8), ``budget_vbn_vdd`` 3.60, 3.83 and 3.46 fF (4),
       ``budget_vr`` 0.64, 1.67 and 0.46 mV/V (3), ``budget_vbpc`` 2.14, 2.30 and 2.04 % (3),
       ``budget_vbnc`` 2.46, 2.63 and 2.38 % (3). The floor through the source drains reads
       0.77, 0.88 and 0.68 %/V. The wake, start-up, brown-out and ``ready_guard`` rows hold
       (see Q1).
   * - R25
     - medium
     - The margin rows and the stated 127 to 160 mV were taken at code 16 only; the margin goes
       as 1/(46 + code).
     - The ``margin`` bench runs the production trim search first and judges the margins at
       the code that it picks, as the accuracy row does, and prints codes 0 and 31 beside them.
     - ``margin_sinks`` and ``margin_sources`` at codes 16, 11 and 23 (typical, slow, fast):
       sinks 154.4, 178.8 and 119.1 mV, sources 145.9, 178.1 and 106.9 mV. At code 0 the
       margins are 197 to 238 mV (over the 200 mV that the rows hold at the production code),
       at code 31 88 to 119 mV.
   * - R26
     - medium
     - KICKB and XKIN, XKIP, XKBN and XKBP in pwr_ctl drive nothing.
     - Removed, with the KICKB port, from pwr_ctl and from every instance.
     - ``kick`` bench: the kick lasts 0.54, 0.65 and 0.45 us, as before.
   * - R27
     - low
     - Comments and notes claimed what the circuit no longer had.
     - dist's comments on VBPF and XMP2R, XMPASS's V_DS,sat, the README's VBP capacitance and
       the source drain note's 0.38 %/V were rewritten to this tree's figures.
     - Read against the netlists of this tree.
   * - R28
     - high
     - Each shifter had its own VDDD-good gate below its own flip. With 15 mV of offset on
       TRIM4's gate, a slow droop of VDDD forced T4 low before the core slept, with the
       outputs 35 % high and READY high; on VDDD's return with VDD up the EN shifter could flip
       before a trim bit and wake the core at the wrong code for longer than READY's count
       (Q4).
     - One gate, ``vddd_good``, sits between the EN shifter and pwr_ctl (see below). Eight
       2/0.45 um NMOS in series, with VDDD on every gate, pull against a 0.3/10 um PMOS; the
       stack has the length of the shifters' pull-downs, so the gate's levels follow their
       flip over process, supply and temperature. Shorting the bottom two once good gives
       23 to 32 mV of hysteresis. The core sleeps below 0.78 to 0.95 V and wakes above 0.81 to
       0.98 V, at least 60 mV above every shifter's flip and about 100 mV below 1.08 V. The trim
       shifters have no gate and keep their code.
     - ``make review-r28``: at typical, slow, fast and slow at 3.6 V the gate trips at 0.849,
       0.881, 0.776 and 0.950 V and releases at 0.881, 0.905, 0.807 and 0.980 V, against a
       highest shifter flip of 0.776, 0.822, 0.696 and 0.872 V. Over 100 mismatch samples at
       each, the trip stays at least 47 mV above the flip of the same sample and the release
       at least 93 mV below 1.08 V. ``ready_guard``: with every trim shifter's flip 19 mV up
       and the gate 9.5 mV down (three sigma), a droop of VDDD to 0.3 V over 1 ms and a ramp
       from 0 V over 1 ms at code 31 with VDD up both read 0 us at every corner, and the
       outputs end within 0.17 % of code 31's current.
   * - R29
     - medium
     - READY's routed path slows as VDDD falls, and the bench used a fixed 1 ns, while AWAKE led
       the outputs by 4.4 ns in the VDDD dip (Q5).
     - The bench builds READY's gate from the routed netlist's cells (buf, and3, and2, buf into
       30 fF) in the kit's transistors on VDDD, and the sequencer's flops see the clear that
       these cells make. The gate's trip keeps these cells fast, and pwr_ctl turns the core
       off 12 to 14 ns after the gate, behind AWAKE.
     - ``ready_guard``: at the gate's trip READY falls 0.8 to 1.2 ns after AWAKE in the 1 us
       dip and 0.3 to 1.7 ns after it in the 1 ms droop, and AWAKE leads the first output out
       of 1 % by 10.7 to 15.8 ns in the dip and 20.9 to 672 ns in the droop.
   * - R30
     - medium
     - The datasheet's plots predated the casc_bias redesign, the dist redraw and AWAKE.
     - Every plot is redrawn by ``make plots`` on this tree, and each names the run and the
       tree that made it.
     - ``make plots``.
   * - R31
     - medium
     - The crossings report came from the tree before the redesign and was not listed as
       stale; the README's 30-sample margin range named no run.
     - ``make crossings`` is rerun on this tree, and its report names the date and the tree;
       the psrr bench and the 2 us wake row are among its benches. Every margin figure names
       its run.
     - ``doc/crossings.md``.
   * - R32
     - low
     - The READY path was quoted as 0.94 ns (routed 0.693 ns), R3 quoted a wake without the
       kick of 2.35 us, the block diagram left out en_sense's ENI input, and dist's VBP link
       ran over the reference's own B-half channels.
     - Each corrected. VBP reaches the reference's B halves on a track under the row, past
       the end dummies, with VDD guards beside its column.
     - The redrawn dist; read at this review.
   * - R33
     - low
     - The awake trim settle predated the gate filter; the model's defaults were called
       typical; the wake and VDDD sleep figures lacked their sleep length and code.
     - Each statement corrected.
     - Read against the decks and ``model/wattle_bias.va``.
   * - Q1
     - high
     - Capacitance from VBP to VDD or VBN to VSS slows the wake: 1 pF put the slow wake at
       2.21 us, since each line is parked on its rail asleep.
     - No capacitance is added from VBP, VBN or VBA to their own rails. The cascode gate lines
       get theirs, and the filter is bypassed through the wake.
     - ``wake_2us``: 1.38, 1.82 and 1.55 us (typical, slow, fast); the kick now holds
       VBNC's column one V_GS above VSS instead of at VSS, so that XMCN need not be charged
       back (``doc/failures/casc-bias-wake-kick.md``).
   * - Q2
     - high
     - 5 pF from VBA to VDD put the slow wake at 11.2 us.
     - VBA's capacitance to VSS is cut instead: its wire estimate is the 2 fF budget of a
       route over the PMOS wells, xmn2 is one four-finger device, and vi_amp's gain at 1 MHz
       holds VR. bm_bias's KICK port is removed (R26).
     - ``budget_vr`` and the ``wake`` rows.
   * - Q3
     - medium-high
     - The 8 fF on VBP needed the 10 fF that no part held to be found first; a cascode under
       the pass device had 0.30 V at code 0, slow, for both V_DSsat.
     - The 10 fF was VR's ripple through the pass device (see R24). No cascode is fitted; the
       4u/1u pass device keeps 0.22 V above its V_DSsat at code 0, slow, and vi_amp's output
       0.24 V above its own.
     - ``budget_vbp_vss``, an operating point at code 0, slow.

VDDD-good gate
--------------

The plan gives lvl_shift the ports IN, OUT, OUTB, VDDD, VDD and VSS, and puts the VDDD-good
detector in pwr_ctl, which has no VDDD port. The third revision put a gate in every shifter and
added an arming port, ARMB; since the fourth round the shifters have the plan's ports again and
the one gate is a leaf of its own, ``vddd_good``, with the ports ENL (the EN shifter's output),
ENI (the enable passed to pwr_ctl and en_sense), VDDD, VDD and VSS. A gate on VDD that tells a
good VDDD from a low one must draw current while VDDD is good, so it is armed by ENL and draws
2.2 to 4.3 uA while the macro is awake and nothing asleep.

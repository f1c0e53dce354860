Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete cases
through it. A second review of the plan later added two cases on the sequencer (S1, S2), and a
review of the remaining plan after the first cut added R10 to R13 on the drawn blocks, the
matching and the sequencer's READY. Every finding is listed here with the case that failed, its
severity, the fix in the design and the run that covers it. Figures quoted come from the runs
named in the last column, made on 2026-12-25, on the schematic for R1 to R9 and with casc_bias
and dist extracted for R10 to R13, S1 and S2.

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
     - Sleep parks VBPC at VSS and VBNC at VDD, the conducting rails. casc_bias has a start-up
       that senses a dead VBN and pulls VBPC down, in DC, and KICK pulls VBPC down during the
       kick. bm_bias has its own DC start-up, preset asleep so that it fires at every wake.
       KICK reaches bm_bias but is not connected inside, because a kick on VBA dipped I_R by
       4.5 to 9 % when it ended.
     - ``wake`` row at every corner. ``make review-r1``: the operating point seeded with VBPC
       at VDD and VBN at 0 reaches 4.99, 4.59 and 5.46 uA (typical, slow, fast), and after a
       brown-out from 3.6 V to 1.0 V and back with EN high the lowest output returns to
       4.993 uA at typical.
   * - R2
     - high
     - An output stack closed at slow and cold runs out of headroom at the fast corner, where
       V_Dsat is about 1.5 times larger and the untrimmed current is 5.5 uA.
     - The stack was sized at the fast corner: wide cascodes in weak inversion and a margin of
       116 mV from a resistor ratio.
     - ``compliance`` row at every corner.
   * - R3
     - high
     - A wake figure taken against each output's own final value passes a core that never
       wakes.
     - The wake bench compares every output with its own current before the sleep, and prints
       no figure when an output is still outside 1 % at the end.
     - ``wake`` row. The planted fault ``cut_casc_start`` removes the casc_bias start-up and
       KICK from the schematic and the layout. It is not caught, because the parked cascode
       gates still wake the extracted core in 2.35 us at slow_2p7V_m40C (1.69 us intact), and
       the seeded operating point of R1 still reaches full current. It stays a listed miss in
       ``signoff/pending``.
   * - R4
     - medium
     - With VDDD at 0 V both shifter inputs are low and the latch holds its state, so the macro
       can stay awake, or wake at random when VDD ramps with VDDD absent.
     - Each shifter has a VDDD-good gate that forces OUT low while VDDD is below about 0.7 V.
       The gate only draws current while it is armed, which needs a port that the plan does
       not list (see below).
     - ``make review-r4``: with VDDD stepped to 0 V and back at 3.6 V, the macro draws
       0.39 nA (slow) and 5.5 nA (fast) while VDDD is off and returns to its currents. VDD
       ramped with VDDD at 0 V keeps EN_H under 30 mV and ends at 0.30, 0.38 and 5.5 nA.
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
       ``signoff/wattle.toml`` stays a listed miss. ``dist_sink_width`` (ISNK2's mirror devices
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
       2.29, 2.35 and 2.23 V (typical, slow, fast), so the threshold sits at least 0.15 V above
       that and 0.2 V below the specified minimum. READY is gated by the clear, and falls
       0.94 ns after EN or RST_N on the routed sequencer at the slow Liberty corner.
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

Port added to the shifter
-------------------------

The plan gives lvl_shift the ports IN, OUT, OUTB, VDDD, VDD and VSS, and puts the VDDD-good
detector in pwr_ctl, which has no VDDD port. A detector on VDD that tells 1.08 V from 0 V needs a
pull-up that conducts while VDDD is good, so the gate in every shifter is armed only while the
macro is awake. The shifter therefore has one more input, ARMB (VDD level, low to arm). The EN
shifter arms itself from its own OUTB, and the five trim shifters are armed by the EN shifter's
OUTB. Asleep no gate is armed and no shifter draws current.

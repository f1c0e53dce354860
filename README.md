# wattle-bias

wattle-bias is a bias-current macro for an IHP SG13G2 power-management chip. It gives four 5 uA
sinks and four 5 uA sources from one trimmed reference, on sg13_hv devices, over a supply of 2.7
to 3.6 V and -40 to 105 C. A 5-bit code on the TRIM pins sets the reference once, at 27 C. The
macro sleeps between bursts with every current off, wakes in 1.4 to 1.9 us, and a small sequencer
on the 1.2 V logic supply raises READY a fixed 258 clock cycles after the core reports itself
awake. A Verilog-A
model of the macro is provided for chip-level simulation, and `doc/datasheet.md` is the
datasheet.

The project is signed off by `signoff`, the sign-off tool of the design machines, which you need
to run its checks. It judges every row against the specification's limits, and only a last line
of SIGNOFF PASS means signed off. While a row or part stands in `signoff/pending` it ends with
SIGNOFF OPEN.

The reference current is VREF (1.2 V) forced across a trimmed rppd resistor by an op-amp and an
NMOS pass device. A PMOS reference mirrors it into the four sources and, through an NMOS
reference, into the four sinks. Every output is a wide-swing cascode. Each cascode gate is set by
a column in casc_bias: a copy of the cascode M2 at its own density as a diode, a margin resistor
of rppd units carrying a copy of the reference current, and a copy of the mirror device M1 at
0.91 of its density, which runs in triode. The gate then sits at V_GS2 plus a set fraction of
V_Dsat1 plus a resistor ratio times VREF, and the realised margin V_DS1 - V_Dsat1 of every output
is 107 to 179 mV over the three corners at each corner's production code. Each mirror device is
two devices in series (sinks 2 x 8u/8u, sources 2 x 14u/3.5u), which doubles its overdrive at the
same gate area and halves the threshold part of the output-to-output error.

The sources and the PMOS copy that feeds the NMOS reference take their gates from VBPF, a copy of
VBP through `gate_filter`: a PMOS of 3.5 to 5.7 MOhm in weak inversion against the line's 1.1 pF
to VDD. Ripple on VDD moves VBP by its capacitance to VSS, and the filter keeps that off the
outputs above about 30 kHz. The filter is bypassed while the macro sleeps, through every power-up and
until the V-to-I loop has held VR for 9 to 16 us, so a wake or a power-up settles as fast as the
unfiltered core.

## Block diagram

```
 VREF ──► vi_amp ──G──► vi_ladder: pass NMOS ── VR ── rppd 46 + code units ── VSS
            ▲  INN ◄──────────────────────────┘
 bm_bias ─VBA┘ └─SETTLED─► gate_filter   pass drain = VBP
                                                   │
 EN ──► lvl_shift ─ENL─► vddd_good ─ENI─► pwr_ctl ─► EN_H, ENB_H, KICK
 TRIM0..4 ► lvl_shift ×5 ─► T0..T4 (vi_ladder)     │
 (1.2 V logic on VDDD)                             ▼
          gate_filter: VBP ─► VBPF, bypassed until VR has settled
          dist: PMOS reference (VBP) ─VBPF─► 4 cascoded PMOS sources  ISRC0..3
                PMOS copy (VBPF) ─► NMOS reference ─VBN─► 4 cascoded NMOS sinks  ISNK0..3
          casc_bias: VBP, VBN ─► VBPC, VBNC (cascode gates with the set margin)
 ENI, EN_H ─► en_sense ─► AWAKE (VDDD)
 CLK, RST_N, EN, AWAKE ─► wattle_seq (VDDD standard cells) ─► READY
```

## Results

The figures below come from `signoff run signoff/wattle.toml` on 2026-12-26 on this tree (run
by `make test`). casc_bias and dist are simulated from their extracted layouts (capacitance
only) and the other analog blocks as schematics. Sign-off prints such a row as "met on the
schematic", because part of the netlist is still a schematic. The corners are typical (tt,
3.3 V, 27 C), slow (ss, wcs resistors, 2.7 V, -40 C) and fast (ff, bcs resistors, 3.6 V,
105 C). Accuracy is the worst over -40, 27 and 105 C and 2.7, 3.3 and 3.6 V at each process
corner, with the code that the production trim picked at 27 C and 3.3 V (16, 11 and 23). Every
row of the specification and every row of the project's own is met, `signoff/pending` lists
nothing, and the run ends with SIGNOFF PASS.

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| Untrimmed error at code 16 (%) | 5 typical, 15 every corner | 0.02 | 8.14 | 9.34 | core extracted |
| Trimmed accuracy (%) | 5 | 1.30 | 2.04 | 1.71 | core extracted |
| Regulation, 0.8 to 2.5 V from the rail (%) | 2 | 0.030 | 0.032 | 0.032 | core extracted |
| Compliance at 0.8 V from the rail (%) | 1 | 0.014 | 0.010 | 0.020 | core extracted |
| Sink pair sigma, 30 samples (%) | 1 | 0.44 | 0.50 | 0.38 | core extracted |
| Source pair sigma, 30 samples (%) | 1 | 0.28 | 0.33 | 0.24 | core extracted |
| Wake from EN to 1 % after a 20 us sleep (us) | 5 (stretch 2) | 1.38 | 1.82 | 1.55 | core extracted |
| Power-down VDD current (nA) | 100 | 0.73 | 0.53 | 4.66 | core extracted |
| Active VDD current, outputs excluded (uA) | 60 | 33.4 | | | core extracted |
| Phase margin at codes 0 and 31 (deg) | 60 | 85.9, 84.6 | 89.0, 87.9 | 82.2, 80.6 | core extracted |
| Lowest output after a 2 us and a 200 us ramp (uA) | 4 | 5.00 | 4.59 | 5.46 | core extracted |
| Line regulation, 2.7 to 3.6 V (%/V) | 0.3 (stretch) | 0.031 | 0.026 | 0.041 | core extracted |
| Model against transistors at 1.5 V from the rail (%) | 1 | 0.0007 | 0.0008 | 0.0015 | model, core extracted |
| Failed checks of the logic bench | 0 | 0 | | | RTL, model |
| Unknown outputs after reset | 0 | 0 | | | RTL |
| Routing and antenna violations | 0 | 0 | | | routed |
| Worst setup and hold slack, 5 % derate (ns) | 0 | 0.307, 0.026 | | | routed |

The rows of the project's own:

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| READY high with an output outside 1 % (us) | 0 | 0 | 0 | 0 | core extracted, RTL |
| Margin V_DS1 - V_Dsat1 at the production code, worst sink (mV) | 80 to 200 | 154.4 | 178.8 | 119.1 | core extracted |
| Margin V_DS1 - V_Dsat1 at the production code, worst source (mV) | 80 to 200 | 145.9 | 178.1 | 106.9 | core extracted |
| XMN2R V_DS - V_DSsat (mV) | 0 min | 371 | 462 | 266 | core extracted |
| XMP2R V_DS - V_DSsat (mV) | 0 min | 448 | 556 | 317 | core extracted |
| Wake from EN to 1 % after a 20 us sleep (us) | 2 | 1.38 | 1.82 | 1.55 | core extracted |
| Output change per volt of VDD at 100 kHz (%/V) | 0.5 | 0.19 | 0.24 | 0.16 | core extracted |
| Output change per volt of VDD at 1 MHz (%/V) | 2 | 0.83 | 0.95 | 0.73 | core extracted |
| The same at 100 kHz, filter bypassed (%/V) | 0.5 | 0.18 | 0.22 | 0.16 | core extracted |
| The same at 1 MHz, filter bypassed (%/V) | 2 | 1.47 | 1.60 | 1.28 | core extracted |
| VBP's capacitance to VSS at 1 MHz (fF) | 8 | 5.68 | 6.52 | 5.42 | core extracted |
| VBN's capacitance to VDD at 1 MHz (fF) | 4 | 3.60 | 3.83 | 3.46 | core extracted |
| VR's ripple at 1 MHz (mV per V) | 3 | 0.64 | 1.67 | 0.46 | core extracted |
| VBPC's ripple against VDD at 1 MHz (%) | 3 | 2.14 | 2.30 | 2.04 | core extracted |
| VBNC's ripple against VSS at 1 MHz (%) | 3 | 2.46 | 2.63 | 2.38 | core extracted |
| Cells between the synchroniser flops | 0 | 0 | | | routed |

The logic rows are judged once. Their setup and hold slacks are the worst of the slow and fast
Liberty corners of the stock flow, and the setup slack is that of the 1 ns path from EN, RST_N
and AWAKE to READY. Every one of the seven planted faults is caught: `cut_casc_start` (the kick
cut from casc_bias) by the 2 us wake row, `dist_sink_width` by the model row,
`ready_no_async_clear`, `ready_count_short`, `ready_one_stage_sync` and `ready_no_count_reset`
by the logic bench, and `ready_sync_clear` by the reset test.

The margin is V_DS1 - V_Dsat1 of each output's series mirror stack, where V_Dsat1 is the lower
half's V_DS plus the upper half's operating-point V_DSsat from the kit's model, taken the same
way at every corner (`margin/bench.py`). The bench first runs the production trim search at
27 C and 3.3 V, as the accuracy row does, and judges the margins at the code that it picks. It
also prints them at both ends of the trim range, where the margin goes as 1/(46 + code): at
code 0 the sinks keep 234, 238 and 221 mV and the sources 218, 232 and 197 mV (typical, slow,
fast), over the rows' 200 mV, and at code 31 the sinks keep 111, 116 and 99 mV and the sources
106, 119 and 88 mV.

### Supply rejection

A gate line referred to one rail errs by its capacitance to the other rail, so the supply
rejection is a budget of capacitances and ripples, one a path. The psrr bench
(`signoff sim signoff/wattle.toml psrr --corner NAME`) prints each path's figure at 1 MHz beside
the two rows, and each has a row of its own. A line's capacitance is read as its departure
from its rail over its own impedance at 1 MHz, with the cascode gate lines pinned to their rails
in AC by 1 F capacitors that the operating point does not see, so it counts devices and wiring
alike.

| Path | Budget | Typical | Slow | Fast | What holds it |
|---|---|---|---|---|---|
| VBP to VSS (fF) | 8 | 5.68 | 6.52 | 5.42 | pass device 4u/1u, IREF route budget of 1 fF, VR held by vi_amp, guarded VBP track in dist |
| VBN to VDD (fF) | 4 | 3.60 | 3.83 | 3.46 | VSS guards beside VBN in dist, a small XMP2C |
| VR per volt of VDD (mV/V) | 3 | 0.64 | 1.67 | 0.46 | VBA's route budget of 2 fF, vi_amp's gain at 1 MHz |
| VBPC against VDD (%) | 3 | 2.14 | 2.30 | 2.04 | XMCP, 0.6 pF to VDD |
| VBNC against VSS (%) | 3 | 2.46 | 2.63 | 2.38 | XMCN, 0.13 pF to VSS |
| Through the source drains, every line pinned (%/V) | | 0.77 | 0.88 | 0.68 | 10u/1u PMOS cascodes |

Of VBP's 6.52 fF at slow the pass device holds about 3 fF and casc_bias's PMOS column 1.5 fF
(`doc/failures/vbp-budget.md` has the steps that took it from 20.7 fF). The outputs see VBP only
below the filter's pole, because the sources' and the PMOS copy's gates sit on VBPF. IREF's and
VBA's wire loads are the budgets of guarded routes until vi_ladder and bm_bias are drawn, and the
drawings must meet them. The filter engages 10 to 17 us after EN. Until then the outputs follow
VDD as the core without the filter does, by 0.18, 0.22 and 0.16 %/V at 100 kHz and 1.47, 1.60
and 1.28 %/V at 1 MHz (typical, slow, fast), which two more rows hold to the same limits.

The extraction holds capacitance only, so the DC rows (untrimmed error, accuracy, regulation,
compliance, matching, margins, start-up level) read the same on the schematic.

The matching rows cover random mismatch only. Neither the extraction nor the mismatch run knows
where a finger sits, so the common centroid is checked on the GDS by the project's own script
(see Layout) and gradients are not simulated.

### Matching

The sizing was chosen on 300 samples at slow_2p7V_m40C (`make mc300`), where the margin is
smallest. The 1 % knee is the distance from the rail at which every output comes within 1 % of
its half-supply value (`make knee`).

| Mirror devices | Sink sigma (%) | Source sigma (%) | Sink knee, typical / slow / fast (V) | Source knee (V) |
|---|---|---|---|---|
| one 16u/8u (sink), one 28u/3.5u (source), schematic | 0.805 | 0.677 | 0.25 at slow | 0.17 at slow |
| two 8u/8u, two 14u/3.5u in series, schematic | 0.446 | 0.413 | 0.40 / 0.35 / 0.46 | 0.32 / 0.27 / 0.38 |
| the same, core extracted, halves side by side | 0.484 | 0.365 | 0.40 / 0.35 / 0.46 | 0.32 / 0.27 / 0.38 |
| the same, core extracted, each half in common centroid, new casc_bias | 0.469 | 0.390 | 0.39 / 0.34 / 0.46 | 0.34 / 0.29 / 0.41 |
| the same, casc_bias and dist redrawn for supply rejection, gate-line filter (2026-12-26) | 0.470 | 0.352 | 0.39 / 0.35 / 0.46 | 0.34 / 0.29 / 0.41 |

The draws change when the extraction splits devices into fingers, which moves a sigma by about
10 %, so each run is kept. The knee stays within V_Dsat1 + 50 mV of the rail at every corner
(sinks 0.438, 0.396 and 0.500 V, sources 0.364, 0.315 and 0.424 V), leaving more than 0.3 V to
the 0.8 V compliance point.

### Wake

The wake bench (`signoff sim signoff/wattle.toml wake --corner NAME`, core extracted) also
prints the inrush of the EN edge and the dip of ISRC0 during the wake. The inrush is the peak VDD
current and the charge drawn in the first 20 ns after EN rises. The dip is the deepest fall of
ISRC0 below its running peak after EN rises, over its final value. The last two lines come from
the same deck run to 60 us with the filter's bypass and ISRC0 written out.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Inrush peak (mA) | 0.83 | 0.55 | 0.96 |
| Inrush charge (pC) | 2.03 | 1.53 | 2.33 |
| ISRC0 dip (%) | 0.004 | 0.003 | 0.016 |
| VDDD current asleep, code 16 (nA) | 0.16 | 0.0005 | 17.3 |
| Filter engaged after EN (us) | 14.0 | 17.0 | 10.2 |
| Largest output move after the filter engages (%) | 0.09 | 0.05 | 0.10 |

### Crossings

`make crossings` runs the shortest bench of every block, and the whole-macro rows, at the
crossings that the three corners leave out: slow transistors with bcs resistors, fast
transistors with wcs resistors, slow and cold at 3.6 V and fast and hot at 2.7 V. Its report is
`doc/crossings.md`, and it names the tree that it ran on. On this tree every row held at every
crossing, with a wake of 1.79 us at worst (fast transistors, wcs resistors), 0.92 %/V of supply
rejection at 1 MHz at worst (slow and cold at 3.6 V) and a start-up level of 4.50 uA at worst.

## Blocks

Each analog leaf is one hand-written SPICE subcircuit under `spice/`, except `vi_ladder.sp`,
which `spice/gen_vi_ladder.py` writes. `wattle_core.sp` wires the analog leaves and
`wattle_bias.sp` is the top. casc_bias and dist are drawn (see Layout) and every row simulates
them from their extracted layout. The sequencer is synthesisable SystemVerilog.

| Block | Function |
|---|---|
| lvl_shift | 1.2 V to VDD latching shifter, which keeps its state while VDDD is off |
| vddd_good | passes the EN shifter's output only while VDDD is above every shifter's flip, with hysteresis |
| pwr_ctl | enable buffers, a 0.42 to 0.69 us kick on every wake, and a turn-off 12 to 14 ns behind ENI |
| bm_bias | self-biased beta multiplier, 2 uA a branch, with a DC start-up |
| vi_amp | two-stage Miller op-amp with a PMOS input pair, and SETTLED, which it pulls low while the loop holds VR |
| vi_ladder | NMOS pass device and the 77-unit rppd ladder with its five trim switches |
| casc_bias | wide-swing cascode gate bias: M2 copy, margin resistor and triode M1 copy for each gate, gate capacitors to their own rails, and the kick |
| gate_filter | the sources' and the PMOS copy's gate line VBPF, filtered from VBP and bypassed asleep, through every power-up and until SETTLED has been low for 9 to 16 us |
| dist | mirror references, four sources, four sinks and the row dummies, each series half in common centroid |
| en_sense | readback of the core's enable on VDDD (AWAKE), no static current |
| wattle_seq | READY sequencer on VDDD standard cells (`rtl/wattle_seq.sv`) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V analog supply and ground |
| VDDD | supply | 1.2 V logic supply of the EN and TRIM inputs and of the sequencer |
| VREF | input | 1.2 V reference voltage |
| EN | input | 1.2 V logic, high to wake |
| TRIM0 to TRIM4 | input | 1.2 V logic trim code, TRIM0 is the LSB; R = (46 + code) x 3.87 kOhm |
| ISNK0 to ISNK3 | output | 5 uA sinks, 0.8 to 2.5 V above VSS |
| ISRC0 to ISRC3 | output | 5 uA sources, 0.8 to 2.5 V below VDD |
| CLK | input | 1.2 V logic clock of the sequencer, 50 MHz at most |
| RST_N | input | 1.2 V logic, low to clear the sequencer (see Sequencer) |
| READY | output | 1.2 V logic, high once every output has settled after a wake |
| AWAKE | output | 1.2 V logic, high while the core is enabled; wired to the sequencer's AWAKE input |

Code 16 gives 240 kOhm and 5 uA at the typical corner. A higher code gives a lower current. The
production trim (`make trim`, recorded in `doc/records/trim.txt`) picks code 16 at typical, 11
at slow_2p7V_m40C and 23 at fast_3p6V_105C. The TRIM pins drive their level shifters directly,
so a new code takes effect at once, asleep or awake, with or without CLK.

## Sequencer

wattle_seq holds READY low while EN, RST_N or AWAKE is low. AWAKE is the core's own enable
(EN_H) read back on VDDD by `en_sense`, so READY also falls when the core is put asleep by a dip
of VDDD that the flops survive. EN enters the CLK domain through a two-flop synchroniser, and a
counter then raises READY 256 cycles later, on the 258th rising CLK edge after the later of EN
and AWAKE. AWAKE follows EN by 12 to 14 ns, so at 50 MHz READY rises on the 258th or 259th edge
after EN. The clears are asynchronous, so READY falls even while CLK is stopped, and READY is
also gated by the clear. EN, RST_N and AWAKE reach READY within 0.69 ns (routed, slow Liberty
corner, 5 % derate, driven by sg13g2_buf_2 into 30 fF), against a maximum delay of 1 ns in the
constraints.

| Requirement | Value |
|---|---|
| CLK frequency | 50 MHz at most; READY then rises 5.16 to 5.18 us after EN, and later at a slower CLK |
| RST_N | low from power-up and while VDD is below 2.5 V |
| EN, RST_N | asynchronous to CLK |
| AWAKE | wired to the macro's AWAKE output |
| READY load | 30 fF at most for the 1 ns fall |

READY counts time and does not sense VDD, so it can only be trusted while VDD is in range. The
chip's supply supervisor must therefore hold RST_N low from power-up and while VDD is below
2.5 V. Every output stays within 1 % of its value down to 2.32, 2.37 and 2.26 V (typical,
slow, fast), so the threshold leaves at least 0.13 V of margin.

VDDD itself is watched by the macro. The EN shifter's output reaches pwr_ctl only through
`vddd_good`, which puts the core asleep when VDDD falls below 0.78 to 0.95 V and lets it wake when
VDDD rises above 0.81 to 0.98 V (fast to slow at 3.6 V). Both levels sit at least 60 mV above
the flip of every level shifter (47 mV in the worst of 100 mismatch samples), so the core sleeps
before a shifter can lose a bit and wakes only after every TRIM bit has reached its latch, and at
least 90 mV below VDDD's 1.08 V minimum (`make review-r28`). The trim shifters are not gated and
keep their code while VDDD is off. At the gate's trip READY's cells are still fast (READY falls
0.3 to 1.7 ns after AWAKE), and pwr_ctl turns the core off 12 to 14 ns after the gate, so AWAKE
and READY fall well before the outputs leave 1 %.

The `ready_guard` row runs the sequencer's flops in Icarus, through ngspice's d_cosim, beside the
transistors at every corner. READY's gate is the routed netlist's cells (an input buffer each,
the AND of the clear, READY's AND with the count flag and the output buffer into 30 fF) as the
kit's transistors on VDDD, so its delay follows VDDD. The main transient covers a power-up with
EN high, a sleep and wake with CLK stopped, a brown-out to 1.0 V and a dip of VDDD to 0.6 V with
VDD good. Two more move every trim shifter's flip 19 mV up and the gate's trip 9.5 mV down (three
sigma of each over 100 samples): VDDD droops from its level to 0.3 V over 1 ms with EN high, and
VDDD ramps from 0 V over 1 ms with VDD up and EN and every TRIM pin on it (code 31). The row
counts the time READY is high with EN high while any output is outside 1 % in all three, which
was 0 at every corner. At the sleep edge READY falls about 10 ns before the outputs.

READY does not cover a change of TRIM while awake. Write TRIM while EN is low. A change while
awake reaches the outputs through the gate filter, so it settles within 1 % only microseconds
later, and a larger step takes longer.

The sequencer goes through the kit's stock OpenROAD flow with `flow/config.mk` (CORNERS = slow
fast, 5 % derate, 50 MHz, clock uncertainty of 0.3 ns for setup and 0.1 ns for hold, a hold
margin of 0.1 ns) on a die of 43.2 x 41.6 um with a power grid of its own (`flow/pdn.tcl`). It
routes to 61 cells (1009 um2) with no routing or antenna violation and no cell between the two
synchroniser flops (`flow/keep_sync.tcl`). The worst setup slack is 0.307 ns, on the 1 ns
path to READY, and the worst hold slack 0.026 ns. Its reset test starts from unknown flops in
Icarus, requires READY low up to the 257th edge and high from the 258th, and fails on any
unknown output. Its bench around the model (`logic/bench.py`) starts CLK only after EN has risen,
checks the exact edge on which READY rises, and checks the cases of the design review (S1, S2,
R6).

## Model

`model/wattle_bias.va` is a Verilog-A model of the whole macro with the pins of `wattle_bias`,
AWAKE included (VDDD times its enable), compiled with OpenVAF by `make model`. Each output's current is the reference current of the
trimmed ladder at temperature, times the mirror ratio, the early-voltage and knee terms of the
output's distance from its rail, a supply term and a first-order wake. The model bench takes
every parameter from block runs at the same corner and compares the model with the transistors
at 1.5 V from each rail, where the row covers the reference current times the mirror ratio.
`model/README.md` describes the parameters and their extraction, and the datasheet lists them
per corner. `make records` runs the model through temperature in 5 C steps and through 100
bursts with the sequencer, into `doc/records/`.

## Layout

casc_bias and dist are drawn by one Magic Tcl script each, `layout/casc_bias.tcl` and
`layout/dist.tcl`, from the kit's device generators, one finger a generator call. Devices sit in
rows at fixed pitches and are joined with straight metal. `make layout` writes the GDS under
`build/gds/`, and `layout/extblock.py` then adds the EXTBlock layer that Magic leaves out over
the rppd bodies.

In dist, each half of every series mirror stack is two parallel fingers of half width. The A
halves (drain side) and the B halves (source side) of each polarity sit in rows of their own,
and the cascodes in a row beside them. In every row each output's, the reference's and the PMOS
copy's two fingers sit at mirror positions about the row's centre, so each half of each stack
centres on the row, and a rail-tied dummy ends each side of each row. The gate lines run the
length of each row in Metal2, with VDD guard lines beside the source gate line VBPF. VBN comes
down a column past the right-hand end dummies, between VSS guards, and crosses no channel. VBP
reaches the reference's B halves on a track between two VDD tracks under the cascode gate line,
past the end dummies, and no output pad crosses it.

In casc_bias every series pair is drawn A B B A, two fingers a half, with a dummy at each row end.
The rows sit in bands with routing channels between them, and in every channel a strap that
follows VDD never faces one that follows VSS: supply straps stand between them. The NMOS margin
string (30 units) lies on the substrate and the PMOS margin string (24 units) in the VDD well,
each between two dummy units, and the gate capacitors XMCP (VBPC to VDD) and XMCN (VBNC to VSS)
sit in the bands of their columns. Each script also writes the placement that it intends beside
its GDS (`build/gds/BLOCK.placement`).

| Block | Size (um) | Area (um2) |
|---|---|---|
| casc_bias | 81.3 x 83.5 | 6786 |
| dist | 116.9 x 89.6 | 10477 |
| wattle_seq (routed die, 1009 um2 of cells) | 43.2 x 41.6 | 1796 |

`signoff/casc_bias.toml` and `signoff/dist.toml` sign off each drawn block on its own: zero
DRC errors, an LVS match, extraction, and one DC row on the block (`casc_dc`, the sink and source
at 0.8 V from their rail against half supply, and `dist_dc`, every output against the 5 uA
reference). `make layout-check` runs two checks of the project's own on both GDS files:

- `layoutcheck.rules` measures LU.b (every N+ area outside an NWell within 20 um of a substrate
  tie) and the space beside wide lines on Metal1 to Metal5 and TopMetal2.
- `layoutcheck.centroid` extracts the GDS with Magic and compares every finger with the
  script's placement file (instance by its nets, orientation, place, length and width). It then
  centres the A and the B fingers of each group apart and requires each within a twentieth of
  the row's pitch of the row's centre, and a tied-off dummy at each row end. A missing GDS,
  placement or schematic stops it.

The pictures are drawn by `make pictures` from the built GDS:

![casc_bias layout](doc/img/casc_bias-layout.png)

![dist layout](doc/img/dist-layout.png)

## Getting started

You need `signoff`, the project's sign-off tool, as installed on the design machines, together
with ngspice, Magic, OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the ihp-sg13g2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff` means signed off.

Two commands do all the set-up (pytest and the klayout module are installed through pip if they are missing):

```
make          # the whole macro at typical, printing each output's current
make test     # the tests, the model, the layout and its own checks, then signoff run on every configuration
```

A whole `.ci/run`, which is `make test` with its set-up, took 7 min 44 s of wall time on 8 cores from a clean clone on 2026-12-26.

| Target | What it runs |
|---|---|
| `make layout` | the GDS of casc_bias and dist under `build/gds/` |
| `make layout-check` | LU.b, wide-line space and common centroid on both GDS files |
| `make pictures` | redraws the layout pictures under `doc/img/` |
| `make mc300` | 300 mismatch samples at slow_2p7V_m40C |
| `make knee` | the 1 % knee of every output at the three corners |
| `make crossings` | every block's shortest bench at the crossings, written to `doc/crossings.md` |
| `make model` | the Verilog-A model, compiled to `build/model/wattle_bias.osdi` |
| `make trim` | the production trim at each corner, recorded in `build/trim/record.txt` and `doc/records/trim.txt` |
| `make records` | the model's trimmed current against temperature and its 100-burst schedule, into `doc/records/` |
| `make plots` | redraws the datasheet's plots under `doc/img/` from the runs' outputs |
| `make ladder` | rewrites `spice/vi_ladder.sp` from its generator |
| `make review` | every design-review case that no row covers (see `doc/design_review.rst`) |

To run one bench at one corner while you work, use for example
`signoff sim signoff/wattle.toml wake --corner slow_2p7V_m40C`.

## Simulation notes

Every simulation runs with `rshunt=1e13` so that the whole macro reaches its operating point. It
moves the power-down current by at most 0.34 nA (`doc/failures/core-dc-convergence.md`).

The plan puts the VDDD-good detector in pwr_ctl, which has no VDDD port. It is a leaf of its own,
`vddd_good`, between the EN shifter and pwr_ctl, and is armed by the EN shifter's output, so that
it draws 2.2 to 4.3 uA while the macro is awake and nothing asleep (`doc/design_review.rst`).

## Repository

| Path | Contents |
|---|---|
| `spice/` | the leaves, `wattle_core.sp` and `wattle_bias.sp` |
| `layout/` | the Magic scripts of the drawn blocks, the EXTBlock step and the picture script |
| `layoutcheck/` | the project's own checks on the built GDS |
| `crossings/` | the crossings configuration and its report writer |
| `benches/` | the ngspice testbenches of the rows, and `benches/review/` for the review cases |
| `trim/` | the production trim search, run as a sign-off command bench |
| `margin/` | the margin bench, which finds each output's mirror halves and cascode in the netlist |
| `model/` | the Verilog-A model, its parameter extraction, agreement bench and records |
| `rtl/` | the sequencer |
| `logic/` | the sequencer's reset test, its bench around the model and the bench beside the transistors |
| `flow/` | the stock-flow configuration of the sequencer and the reading of its reports |
| `tests/` | pytest tests of every measurement the project writes, their cases, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the crossings report, the records, the plots and their script, and one note on each design failure |

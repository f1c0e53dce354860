# wattle-bias datasheet

wattle-bias is a trimmed, cascoded bias-current macro for IHP SG13G2 on sg13_hv devices. It gives
four 5 uA sinks and four 5 uA sources from one reference, within 5 % over 2.7 to 3.6 V and -40
to 105 C after one trim at 27 C. It sleeps with every current off and no static current, wakes
in under 2 us, and a sequencer on the 1.2 V logic supply raises READY once the outputs have
settled.

Every figure below says where it comes from:

| Mark | Source |
|---|---|
| extracted | transistors, with casc_bias and dist extracted from their layout (capacitance only) and the other analog blocks as schematics |
| schematic | transistors, every block as its schematic |
| model | the Verilog-A model `model/wattle_bias.va` with the parameters of the same corner |
| RTL, routed | the sequencer in Icarus, or its netlist routed by the stock OpenROAD flow |

Unless a line says otherwise, a figure comes from `signoff run signoff/wattle.toml` of
2026-12-26 on this tree, which met every row of the specification and every row of the project's
own, and ended SIGNOFF PASS. The corners are typical (tt, 3.3 V, 27 C), slow (ss,
wcs resistors, 2.7 V, -40 C) and fast (ff, bcs resistors, 3.6 V, 105 C).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | analog supply and ground |
| VDDD | supply | 1.2 V logic supply of EN, TRIM and the sequencer |
| VREF | input | 1.2 V reference voltage |
| EN | input | 1.2 V logic, high to wake |
| TRIM0 to TRIM4 | input | 1.2 V logic trim code, TRIM0 is the LSB |
| ISNK0 to ISNK3 | output | 5 uA sinks |
| ISRC0 to ISRC3 | output | 5 uA sources |
| CLK | input | sequencer clock |
| RST_N | input | sequencer clear, low active |
| READY | output | high once the outputs have settled after a wake |
| AWAKE | output | high while the core is enabled, 1.2 V logic; connect to the sequencer's AWAKE input |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 2.7 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| VREF, behind up to 20 kOhm | | 1.2 | | V |
| Sink voltage above VSS | 0.8 | | 2.5 | V |
| Source voltage below VDD | 0.8 | | 2.5 | V |
| CLK frequency | | | 50 | MHz |
| VDD below which RST_N must be low | | 2.5 | | V |
| READY load | | | 30 | fF |

RST_N must also be low from power-up until VDDD and VDD are in range. EN, RST_N and the TRIM pins
are asynchronous to CLK.

## Electrical characteristics

Figures per corner, typical / slow / fast.

| Parameter | Condition | Limit | Typical | Slow | Fast | Mark |
|---|---|---|---|---|---|---|
| Untrimmed error (%) | code 16, outputs at half supply | 5 typical, 15 | 0.02 | 8.14 | 9.34 | extracted |
| Trimmed accuracy (%) | corner's trim code, worst of -40, 27, 105 C and 2.7, 3.3, 3.6 V | 5 | 1.30 | 2.04 | 1.71 | extracted |
| Regulation (%) | span from 0.8 to 2.5 V from the rail, over the half-supply value | 2 | 0.030 | 0.032 | 0.032 | extracted |
| Compliance (%) | at 0.8 V from the rail, against half supply | 1 | 0.014 | 0.010 | 0.020 | extracted |
| Sink pair sigma (%) | ISNK0 - ISNK3, 30 fixed-seed samples | 1 | 0.44 | 0.50 | 0.38 | extracted |
| Source pair sigma (%) | ISRC0 - ISRC3, 30 fixed-seed samples | 1 | 0.28 | 0.33 | 0.24 | extracted |
| Wake time (us) | EN high to every output within 1 %, after a 20 us sleep | 5 (own row 2) | 1.38 | 1.82 | 1.55 | extracted |
| Power-down current (nA) | VDD current asleep | 100 | 0.73 | 0.53 | 4.66 | extracted |
| VDDD current asleep (nA) | shifters and readback, code 16 | | 0.16 | 0.0005 | 17.3 | extracted |
| Active current (uA) | VDD current awake, outputs excluded | 60, typical | 33.4 | 28.4 | 39.2 | extracted |
| Phase margin (deg) | V-to-I loop at codes 0 and 31 | 60 | 85.9, 84.6 | 89.0, 87.9 | 82.2, 80.6 | extracted |
| Start-up (uA) | lowest output after a 2 us and a 200 us VDD ramp | 4 | 5.00 | 4.59 | 5.46 | extracted |
| Line regulation (%/V) | 2.7 to 3.6 V, outputs 1.2 V from the rail | 0.3 (stretch) | 0.031 | 0.026 | 0.041 | extracted |
| Supply rejection at 100 kHz (%/V) | worst output, outputs at half supply, filter engaged | 0.5 (own row) | 0.19 | 0.24 | 0.16 | extracted |
| Supply rejection at 1 MHz (%/V) | the same | 2 (own row) | 0.83 | 0.95 | 0.73 | extracted |
| Supply rejection at 100 kHz (%/V) | filter bypassed, the first 10 to 17 us after EN | 0.5 (own row) | 0.18 | 0.22 | 0.16 | extracted |
| Supply rejection at 1 MHz (%/V) | the same | 2 (own row) | 1.47 | 1.60 | 1.28 | extracted |
| Cascode margin, sinks (mV) | V_DS1 - V_Dsat1, worst output, corner's trim code | 80 to 200 (own row) | 154 | 179 | 119 | extracted |
| Cascode margin, sources (mV) | the same | 80 to 200 (own row) | 146 | 178 | 107 | extracted |
| Model error (%) | model against transistors at 1.5 V from the rail, worst output | 1 | 0.0007 | 0.0008 | 0.0015 | model, extracted |
| READY ahead of the outputs (us) | time READY is high with EN high and an output outside 1 % | 0 | 0 | 0 | 0 | extracted, RTL |
| Logic bench failures | self-checking bench around the model | 0 | 0 | | | RTL, model |
| Unknown outputs after reset | Icarus reset test | 0 | 0 | | | RTL |
| Routing and antenna violations | stock flow | 0 | 0 | | | routed |
| Setup slack (ns) | worst of the slow and fast Liberty, 5 % derate, 50 MHz, 1 ns path to READY | 0 min | 0.307 | | | routed |
| Hold slack (ns) | worst of the slow and fast Liberty, 5 % derate | 0 min | 0.026 | | | routed |

The matching figures cover random mismatch only. Neither the extraction nor the mismatch run
knows where a finger sits, so the common centroid of dist is checked on its GDS by the project's
own script (`make layout-check`), and gradients are not simulated. On 300 samples at slow
(`make mc300`, extracted) the pair sigma is 0.470 % for the sinks and 0.352 % for the
sources. At codes 0 and 31 the cascode margins are 197 to 238 mV and 88 to 119 mV.

The extraction holds capacitance only, so the DC figures read the same on the schematic.

## Supply rejection

A gate line referred to one rail errs by its capacitance to the other rail, and the error is
copied to every output, so the rejection is held path by path. The sources' and the PMOS copy's
gates sit on VBPF, which `gate_filter` keeps at VBP's DC level through 3.5 to 5.7 MOhm against the
line's 1.1 pF to VDD, so ripple that reaches VBP is filtered above about 30 kHz. The filter is
bypassed while the macro sleeps, through every power-up, and until the V-to-I loop has held VR for
9 to 16 us (14.0, 17.0 and 10.2 us after EN, typical, slow, fast, extracted), and the outputs
then move by 0.05 to 0.10 %.
Both rows hold with the filter bypassed as well (see the table above).

The psrr bench (`signoff sim signoff/wattle.toml psrr --corner NAME`, extracted) prints each
path's figure at 1 MHz, and each is a row of the project's own:

| Path | Budget | Typical | Slow | Fast |
|---|---|---|---|---|
| VBP's capacitance to VSS (fF) | 8 | 5.68 | 6.52 | 5.42 |
| VBN's capacitance to VDD (fF) | 4 | 3.60 | 3.83 | 3.46 |
| VR per volt of VDD (mV/V) | 3 | 0.64 | 1.67 | 0.46 |
| VBPC against VDD (% of the ripple) | 3 | 2.14 | 2.30 | 2.04 |
| VBNC against VSS (% of the ripple) | 3 | 2.46 | 2.63 | 2.38 |
| Through the source drains, every line pinned (%/V) | | 0.77 | 0.88 | 0.68 |

Where the macro sits beside a switching converter, budget the error from the
figures above at the converter's frequency.

## Trim

The reference resistor is (46 + code) units of about 3.87 kOhm, so a higher code gives a lower
current. Code 0 gives about 6.7 uA and code 31 about 4.0 uA at typical. The production trim
measures ISNK0 at 27 C and 3.3 V, sets the bits from the MSB by successive approximation, and then
keeps the nearer of the two codes around 5 uA. `make trim` (extracted, 2026-12-26,
`doc/records/trim.txt`, this tree with the documents being edited) recorded the codes below, and
the accuracy row of this tree's run picked the same codes.

| Corner | ISNK0 at code 16 (uA) | Code | ISNK0 trimmed (uA) |
|---|---|---|---|
| typical | 5.0004 | 16 | 5.0004 |
| slow | 4.5608 | 11 | 4.9630 |
| fast | 5.5337 | 23 | 4.9769 |

A new code reaches the ladder through the TRIM level shifters at once, awake or asleep, and with
or without CLK. READY does not cover a change made while awake, so write TRIM while EN is low. A
change while awake reaches the outputs through the gate filter, so it settles within 1 % only
microseconds later, and a larger step takes longer.

## Wake and READY

A rising EN after a 20 us sleep wakes the core, and every output is within 1 % of its settled
value 1.38 to 1.82 us later (extracted).
The sequencer clears while EN, RST_N or AWAKE is low, synchronises EN in two
flops, and raises READY 256 CLK cycles later, on the 258th rising CLK edge after the later of EN
and AWAKE. AWAKE, the core's enable read back on VDDD, follows EN by 12 to 14 ns, so at 50 MHz
READY rises 5.16 to 5.18 us after EN, and at a slower CLK proportionally later, so READY never
rises before the outputs have settled. READY falls within 0.69 ns of EN, RST_N or AWAKE falling
(routed, slow Liberty corner, 5 % derate, driven by sg13g2_buf_2 into 30 fF; the constraint is
1 ns), even with CLK stopped. The core turns off 12 to 14 ns after EN falls, so READY falls about
10 ns before the outputs leave 1 %.

READY counts time and does not sense VDD. RST_N must therefore be held low from power-up and while
VDD is below 2.5 V, which is the chip's supply supervisor's task. Every output stays within 1 %
down to 2.32, 2.37 and 2.26 V (extracted, typical, slow and fast).

VDDD is watched by the macro itself. The core sleeps when VDDD falls below the trip level and
wakes when it rises above the release level, both above the flip of every level shifter, so a
TRIM bit is never lost or taken late, and the trim shifters keep their code while VDDD is off.
A dip of VDDD that puts the core asleep also drops AWAKE, and READY with it, whatever RST_N does.

| Figure (V) | Typical | Slow | Fast | Slow at 3.6 V | Mark |
|---|---|---|---|---|---|
| VDDD trip, core put asleep | 0.849 | 0.881 | 0.776 | 0.950 | schematic |
| VDDD release, core let awake | 0.881 | 0.905 | 0.807 | 0.980 | schematic |
| Highest level shifter flip | 0.776 | 0.822 | 0.696 | 0.872 | schematic |

| Figure (us) | Typical | Slow | Fast | Mark |
|---|---|---|---|---|
| READY after the outputs settled, power-up with EN high (50 us ramp) | 6.95 | 6.34 | 7.74 | extracted, RTL |
| READY after the outputs settled, wake with CLK stopped in the sleep | 3.74 | 3.58 | 3.85 | extracted, RTL |
| READY low before the first output leaves 1 %, brown-out to 1.0 V | 8.91 | 8.72 | 10.39 | extracted, RTL |
| READY after the outputs settled, return from the brown-out | 12.00 | 11.11 | 13.82 | extracted, RTL |
| READY low before the first output leaves 1 %, VDDD dip to 0.6 V | 0.011 | 0.010 | 0.015 | extracted, RTL |
| READY after the outputs settled, return from the VDDD dip | 4.29 | 3.94 | 4.58 | extracted, RTL |
| READY low before the first output leaves 1 %, VDDD droop to 0.3 V over 1 ms | 0.067 | 0.020 | 0.671 | extracted, RTL |
| READY after the outputs settled, VDDD ramp from 0 V over 1 ms, code 31 | 3.27 | 3.07 | 3.42 | extracted, RTL |

These come from the `seqloop` bench of the `ready_guard` row, with the sequencer's flops in
Icarus through ngspice's d_cosim and READY's gate built from the routed netlist's cells in the
kit's transistors on VDDD. The droop and the ramp move every trim shifter's flip 19 mV up and the
trip and release 9.5 mV down, three sigma of each. At the trip READY's cells take 0.3 to 1.7 ns,
and AWAKE leads the first output out of 1 % by 10.7 to 15.8 ns in the dip and by 21 to 672 ns in
the droop.

## Behavioural model

`model/wattle_bias.va` has the pins of the macro in the order of its transistor top
`wattle_bias`, and is compiled with OpenVAF (`make model`). Each output gives

    I_out = I_R(code, T) * k_out * (1 + (V_out - v_half) / va_out) * knee(V_out) * line(VDD) * wake

with V_out the output's distance from the rail it serves, I_R = V(VREF) / ((46 + code) r_unit
(1 + tc1 dT + tc2 dT^2)), knee(V) = tanh(atanh(0.99) V / knee_out), line = 1 + line (VDD -
vdd_ref), and a first-order wake with time constant tau_wake. The model bench takes every
parameter from block runs at the corner, and these are the parameters of the sign-off run:

| Parameter | Typical | Slow | Fast | Block run |
|---|---|---|---|---|
| I_R at code 16 (uA) | 4.9925 | 4.5873 | 5.4575 | V-to-I path |
| r_unit (kOhm) | 3.8768 | 4.2509 | 3.5031 | V-to-I path at -40, 27, 105 C |
| tc1 (ppm/K) | 133.1 | 137.4 | 128.6 | the same |
| tc2 (ppm/K2) | 0.389 | 0.391 | 0.387 | the same |
| k_snk, k_src | 1.00158, 1.00132 | 1.00144, 1.00129 | 1.00170, 1.00131 | dist with casc_bias and the settled gate-line filter |
| va_snk, va_src (V) | 5708, 82585 | 5292, 107257 | 5226, 46159 | the same, 0.8 to 2.5 V from the rail |
| knee_snk, knee_src (V) | 0.388, 0.337 | 0.339, 0.284 | 0.456, 0.406 | the same |
| line (%/V) | 0.0199 | 0.0118 | 0.0308 | V-to-I path at 2.7 and 3.6 V |
| tau_wake (us) | 0.358 | 0.389 | 0.350 | pwr_ctl and the core from sleep |

The model_agreement row compares the model with the whole transistor circuit at code 16 with
every output 1.5 V from its rail. There the early-voltage and knee terms move the current by well
under 0.1 %, so the row covers I_R times k_out at the corner's temperature and supply. The
model bench also prints errors that no row judges:

| Model error (%) | Typical | Slow | Fast |
|---|---|---|---|
| outputs 0.8 V from the rail | 0.0045 | 0.0015 | 0.0178 |
| outputs 2.5 V from the rail | 0.0009 | 0.0007 | 0.0009 |
| VDD 2.7 V | 0.0084 | 0.0008 | 0.0076 |
| VDD 3.6 V | 0.0018 | 0.0123 | 0.0015 |

The temperature terms are fitted exactly at -40, 27 and 105 C and are not compared with the
transistors in between, and the mirror ratio is taken at the corner's temperature only. The wake
is fitted to reach 1 % at the transistors' time; its early edge is faster, because it has no
start-up delay and no dip of ISRC0. The model draws no supply current. The mirror ratios
include the 6 nA that the gate-line filter's bias diode draws from VBP, about 0.13 %.

The model records (`make records`, `doc/records/`, 2026-12-26, this tree with the documents being
edited) run the model at each corner's trim code. The worst trimmed error over -40 to 105 C in
5 C steps and the three supplies is 1.29, 2.10 and 1.82 % (typical, slow, fast), against 1.30,
2.04 and 1.71 % on the transistors at -40, 27 and 105 C. Through 100 bursts of 6 to 12 us awake
and 0.2 to 10 us asleep, with the sequencer at 50 MHz, READY rose 3.35 us or more after every
output had settled and cleared within 2.5 ns of every sleep.

## Plots

Each plot is drawn by `doc/plots.py` (`make plots`) from the outputs of the run named beneath it.

![Output current against output voltage](img/output-curves.png)

![Trimmed current against temperature](img/trim-temperature.png)

![Power-up, sleep, wake and brown-out with READY](img/wake-ready.png)

![Output pair mismatch](img/matching.png)

## Layout

casc_bias and dist are drawn in Magic from the kit's device generators. dist places each half of
every series mirror stack in common centroid, in rows of their own with a dummy at each row end,
and casc_bias draws every series pair A B B A with dummies. The gate lines that follow VDD are
drawn between VDD guards and those that follow VSS between VSS guards, so that neither takes
capacitance from the other rail. Both pass DRC and LVS in
`signoff/casc_bias.toml` and `signoff/dist.toml`, and the project's own check compares every
finger with the placement that the script intends.

| Block | Size (um) | Area (um2) |
|---|---|---|
| casc_bias | 81.3 x 83.5 | 6786 |
| dist | 116.9 x 89.6 | 10477 |
| wattle_seq (routed die, 1009 um2 of cells) | 43.2 x 41.6 | 1796 |

![casc_bias layout](img/casc_bias-layout.png)

![dist layout](img/dist-layout.png)

The other analog blocks are simulated as schematics with junction areas. The sequencer is placed
and routed on its own by the stock flow (61 cells) and is not merged with the analog layout.

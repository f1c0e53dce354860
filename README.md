# wattle-bias

wattle-bias is a bias-current macro for an IHP SG13G2 power-management chip. It gives four 5 uA
sinks and four 5 uA sources from one trimmed reference, on sg13_hv devices, over a supply of 2.7
to 3.6 V and -40 to 105 C. A 5-bit code on the TRIM pins sets the reference once, at 27 C. The
macro sleeps between bursts with every current off and wakes in about 1.4 us.

The reference current is VREF (1.2 V) forced across a trimmed rppd resistor by an op-amp and an
NMOS pass device. A PMOS reference mirrors it into the four sources and, through an NMOS
reference, into the four sinks. Every output is a wide-swing cascode, whose cascode gate sits at
V_GS2 + V_Dsat1 plus a margin of 116 mV made by a copy of the reference current in an rppd
resistor, so the margin is a resistor ratio times VREF.

## Block diagram

```
 VREF ──► vi_amp ──G──► vi_ladder: pass NMOS ── VR ── rppd 46 + code units ── VSS
            ▲  INN ◄──────────────────────────┘
 bm_bias ─VBA┘                       pass drain = IREF = VBP
                                                   │
 EN ────► lvl_shift ─ENI─► pwr_ctl ─► EN_H, ENB_H, KICK
 TRIM0..4 ► lvl_shift ×5 ─► T0..T4 (vi_ladder)     │
 (1.2 V logic on VDDD)                             ▼
          dist: PMOS reference (IREF) ─VBP─► 4 cascoded PMOS sources  ISRC0..3
                PMOS copy ─► NMOS reference ─VBN─► 4 cascoded NMOS sinks  ISNK0..3
          casc_bias: VBP, VBN ─► VBPC, VBNC (cascode gates with the set margin)
```

Each leaf is one hand-written SPICE subcircuit under `spice/`, except `vi_ladder.sp`, which
`spice/gen_vi_ladder.py` writes. `wattle_core.sp` wires the analog leaves with each block's
estimated wire loads, and `wattle_bias.sp` is the top.

| Block | Function |
|---|---|
| lvl_shift | 1.2 V to VDD shifter with a VDDD-good gate that forces OUT low while VDDD is off |
| pwr_ctl | enable buffers and a 0.42 to 0.69 us kick on every wake |
| bm_bias | self-biased beta multiplier, 2 uA a branch, with a DC start-up |
| vi_amp | two-stage Miller op-amp with a PMOS input pair |
| vi_ladder | NMOS pass device and the 77-unit rppd ladder with its five trim switches |
| casc_bias | wide-swing cascode gate bias with a DC start-up |
| dist | mirror references, four sources, four sinks and the array dummies |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V analog supply and ground |
| VDDD | supply | 1.2 V logic supply of the EN and TRIM inputs |
| VREF | input | 1.2 V reference voltage |
| EN | input | 1.2 V logic, high to wake |
| TRIM0 to TRIM4 | input | 1.2 V logic trim code, TRIM0 is the LSB; R = (46 + code) x 3.87 kOhm |
| ISNK0 to ISNK3 | output | 5 uA sinks, 0.8 to 2.5 V above VSS |
| ISRC0 to ISRC3 | output | 5 uA sources, 0.8 to 2.5 V below VDD |

Code 16 gives 240 kOhm and 5 uA at the typical corner. A higher code gives a lower current. The
production trim picks code 11 at slow_2p7V_m40C and 23 at fast_3p6V_105C.

## Results

All figures are on the schematic, from `signoff run signoff/wattle.toml` on 2026-12-25. The
corners are typical (tt, 3.3 V, 27 C), slow (ss, wcs resistors, 2.7 V, -40 C) and fast (ff, bcs
resistors, 3.6 V, 105 C). Accuracy is the worst over -40, 27 and 105 C and 2.7, 3.3 and 3.6 V at
each process corner, with the code that the production trim picked at 27 C and 3.3 V.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Untrimmed error at code 16 (%) | 5 typical, 15 every corner | 0.15 | 8.25 | 9.18 |
| Trimmed accuracy (%) | 5 | 1.42 | 2.16 | 1.83 |
| Regulation, 0.8 to 2.5 V from the rail (%) | 2 | 0.050 | 0.060 | 0.040 |
| Compliance at 0.8 V from the rail (%) | 1 | 0.021 | 0.017 | 0.020 |
| Sink pair sigma, 30 samples (%) | 1 | 0.71 | | |
| Source pair sigma, 30 samples (%) | 1 | 0.61 | | |
| Wake from EN to 1 % (us) | 5 (stretch 2) | 1.29 | 1.41 | 1.19 |
| Power-down VDD current (nA) | 100 | 0.45 | 0.36 | 5.70 |
| Active VDD current, outputs excluded (uA) | 60 | 26.8 | | |
| Phase margin at codes 0 and 31 (deg) | 60 | 81.0, 80.6 | 82.8, 82.4 | 78.3, 77.8 |
| Lowest output after a 2 us and a 200 us ramp (uA) | 4 | 4.99 | 4.59 | 5.46 |
| Line regulation (%/V) | 0.3 (stretch) | 0.022 | 0.013 | 0.033 |

The model agreement, the sequencer's logic rows and the drawn layouts are not built yet. They are
listed with every other open item in `signoff/pending`, which CI prints.

## Getting started

You need `signoff`, the project's sign-off tool, as installed on the design machines, together
with ngspice and the ihp-sg13g2 PDK under `$PDK_ROOT`. `signoff` judges every row against the
specification's limits, and only a last line of SIGNOFF PASS means signed off. While rows or
parts stand in `signoff/pending` it ends with SIGNOFF OPEN.

Two commands do all the set-up (pytest is installed through pip if it is missing):

```
make          # the whole macro at typical, printing each output's current
make test     # the trim tests, then signoff run on every configuration in signoff/
```

A whole `make test` takes about 3 minutes on 8 cores.

| Target | What it runs |
|---|---|
| `make trim` | the production trim at typical, with the chosen code recorded in `build/trim/code.txt` |
| `make ladder` | rewrites `spice/vi_ladder.sp` from its generator |
| `make review` | every design-review case that no row covers (see `doc/design_review.rst`) |

To run one bench at one corner while you work, use for example
`signoff sim signoff/wattle.toml wake --corner slow_2p7V_m40C`.

## Simulation notes

Every simulation runs with `rshunt=1e13` so that the whole macro reaches its operating point. It
moves the power-down current by at most 0.34 nA (`doc/failures/core-dc-convergence.md`).

The plan gives the level shifter no input for its VDDD-good gate. A gate that tells 1.08 V from
0 V must draw current while VDDD is good, so each shifter has one more input, ARMB, that arms it
only while the macro is awake (`doc/design_review.rst`).

## Repository

| Path | Contents |
|---|---|
| `spice/` | the leaves, `wattle_core.sp` and `wattle_bias.sp` |
| `benches/` | the ngspice testbenches of the rows, and `benches/review/` for the review cases |
| `trim/` | the production trim search, run as a sign-off command bench |
| `tests/` | pytest tests of the trim search, their cases, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and one note on each design failure |

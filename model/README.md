# Behavioural model

`wattle_bias.va` is a Verilog-A model of the whole macro, compiled with OpenVAF. Its module
`wattle_bias_model` has the ports of the transistor top `wattle_bias` in the same order, so it
drops in for the transistors. Each output gives

    I_out = I_R(code, T) * k_out * (1 + (V_out - v_half) / va_out) * knee(V_out) * line(VDD) * wake

where V_out is the output's distance from the rail it serves (ISNKn above VSS, ISRCn below VDD).

| term | equation | parameters |
|---|---|---|
| I_R | V(VREF) / ((fixed_units + code) * r_unit * (1 + tc1 dT + tc2 dT^2)), dT = T - tnom | r_unit, fixed_units, tc1, tc2, tnom |
| k_out | mirror ratio of the output to I_R at v_half | k_snk, k_src |
| early voltage | 1 + (V_out - v_half) / va_out | va_snk, va_src, v_half |
| knee | tanh(atanh(0.99) * V_out / knee_out), so the output is 1 % under its line at knee_out | knee_snk, knee_src |
| line | 1 + line * (V(VDD) - vdd_ref) | line, vdd_ref |
| wake | first-order settle towards the enable level with time constant tau_wake | tau_wake |

EN and TRIM0 to TRIM4 are read against V(VDDD)/2 through a tanh step of width logic_width (10 mV),
so the code is continuous and the inputs draw no current. The settle is a ddt state on an internal
node, because OpenVAF handles continuous time only. The defaults come from an earlier typical fit
(the typical column of Results below), so pass the datasheet's parameters for your corner.

## Using the model

Compile it with `make model`, which writes `build/model/wattle_bias.osdi`. Load the library before
the netlist is parsed, and give the instance a name that starts with N:

    N1 VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 wattle_typ
    .model wattle_typ wattle_bias_model
    .control
    pre_osdi build/model/wattle_bias.osdi
    ...

From Python, `model.params.model_card(parameters, name)` writes the `.model` line, and
`model.params.TYPICAL` holds the same earlier fit as the defaults.
`model.params.compile_model(folder)` compiles the source into a folder of your choice and returns
the `.osdi` path.

## Parameter extraction

`model.params.extract(header, netlist, workdir)` takes every parameter from block runs at the
corner that the sign-off header sets, at code 16, and returns them as a dictionary.

| run | circuit | bench | parameters |
|---|---|---|---|
| V-to-I path | bm_bias, vi_amp, vi_ladder | EN_H, ENB_H and T0 to T4 at the shifter levels behind 1 kOhm, VREF 1.2 V behind 20 kOhm, the pass drain held 1.1 V below VDD, at -40, 27 and 105 C at the run's supply and at 2.7 and 3.6 V at the run's temperature | r_unit, tc1, tc2, line |
| mirrors | dist with casc_bias and the settled gate-line filter, whose bias diode draws from VBP | the measured I_R drawn out of VBP, ISNK0 and ISRC0 swept from 2.6 V to their rail in 5 mV steps, the other outputs at half supply | k_snk, k_src, va_snk, va_src, knee_snk, knee_src |
| wake | pwr_ctl with wattle_core | ENI stepped high from sleep with a 2 ns edge behind 1 kOhm, outputs held 1.5 V from their rail, 6 us | tau_wake |

The pass drain sits 1.01 to 1.14 V below VDD in the whole macro, where the PMOS reference diode
puts it. The early voltage is the slope between 0.8 and 2.5 V from the rail, and the knee is the
distance at which the output falls 1 % under that line.

The wake time constant is the time from the ENI edge until the slower of ISNK0 and ISRC0 stays
within 1 % of its final value, divided by ln(100). A first-order settle then reaches 1 % at the same
time as the transistors, which is the figure that the wake row and a sequencer's ready count use.
The model's early edge is faster than the transistors, because it has no start-up delay and no dip
of ISRC0. The level shifter's few nanoseconds of delay are left out of the run.

## Agreement bench

`python3 -B -m model.bench` is the sign-off command bench of the model_agreement row:

    signoff sim signoff/wattle.toml model --corner typ_3p3V_27C

At each corner it extracts the parameters, compiles the model into the run folder, and simulates
the whole macro on transistors and as the model in the same bench. VDD and the temperature are the
corner's, VDDD is {vddd}, VREF is 1.2 V behind 20 kOhm, EN and the trim pins (code 16) are driven
from VDDD behind 1 kOhm, and every output is held 1.5 V from the rail it serves.

| printed | meaning |
|---|---|
| err_pct | worst of the eight outputs, 100 * abs(I_model / I_transistor - 1), at 1.5 V from the rail |
| ir_ua, r_unit_kohm, tc1_ppm_per_k, tc2_ppm_per_k2, tnom_c | reference current at the corner and the ladder terms |
| k_snk, k_src, va_snk_v, va_src_v, v_half_v | mirror ratios and early voltages |
| knee_snk_v, knee_src_v | 1 % knee distances from the rail |
| line_pct_per_v, vdd_ref_v | supply term |
| tau_wake_us | wake time constant |
| err_0p8_pct, err_2p5_pct | the same error with the outputs 0.8 and 2.5 V from the rail, judged by no row |
| err_2p7v_pct, err_3p6v_pct | the same error at VDD 2.7 and 3.6 V, judged by no row |

The worst output is named on a comment line (`# worst output ISNK0`). Progress goes to standard
error. The command exits non-zero and prints no figure when openvaf or ngspice is missing, ngspice
exits with an error or reports one in its log, or a current or data file is missing, printed twice,
unreadable or not finite. Transistor currents outside 1 to 20 uA also fail.

The row checks I_R times k_out, because at 1.5 V from the rail the early voltage and the knee move
the current by well under 0.1 %. The comparison runs at code 16 and at the corner's temperature
only, so the tempco fit between the three temperatures and the code dependence are not compared
with the transistors, and the wake is compared by its 1 % time alone.

## Results

From `signoff sim signoff/wattle.toml model --corner NAME` on 2026-12-25, on an earlier tree, with
casc_bias and dist simulated from their extracted layouts and the other blocks as schematics. The
datasheet, from this tree's sign-off run, replaces its figures: the model error row of "Electrical
characteristics" and the two tables under "Behavioural model".

| figure | typical | slow | fast |
|---|---|---|---|
| err_pct (%) | 0.0022 | 0.0005 | 0.0144 |
| err_0p8_pct (%) | 0.0091 | 0.0023 | 0.0170 |
| err_2p5_pct (%) | 0.0127 | 0.0031 | 0.0339 |
| err_2p7v_pct (%) | 0.0019 | 0.0005 | 0.0137 |
| err_3p6v_pct (%) | 0.0019 | 0.0001 | 0.0144 |
| I_R (uA) | 4.9927 | 4.5875 | 5.4577 |
| r_unit (kOhm) | 3.8767 | 4.2508 | 3.5030 |
| tc1 (ppm/K), tc2 (ppm/K^2) | 133.1, 0.389 | 137.4, 0.391 | 128.6, 0.387 |
| k_snk, k_src | 1.00005, 1.00000 | 1.00003, 1.00000 | 1.00010, 1.00000 |
| va_snk, va_src (V) | 4696, 1.38e5 | 8928, 2.14e5 | 1887, 1.38e4 |
| knee_snk, knee_src (V) | 0.389, 0.315 | 0.342, 0.268 | 0.452, 0.374 |
| line (%/V) | 0.020 | 0.012 | 0.031 |
| tau_wake (us) | 0.347 | 0.372 | 0.331 |

The planted fault `tests/faults/dist_sink_width.patch` draws ISNK2's two mirror devices 8.6 um
wide in the schematic and the layout. With it, err_pct reads 7.18 % at typical, with ISNK2 worst.

## Tests

    python3 -m pytest -q tests/test_model_measure.py

The tests need no simulator. They check each measurement against a stand-in design with known
terms, and run the bench with ngspice replaced by a function that answers each deck.

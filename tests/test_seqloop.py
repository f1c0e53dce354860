# Sequencer in the loop tests

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from logic import seqloop  # noqa: E402

CASES = ROOT / "tests/cases"
KNOWN = CASES / "seqloop_tran_known.txt"
EARLY = CASES / "seqloop_tran_early.txt"
GARBLED = CASES / "seqloop_tran_garbled.txt"
SWEEP = CASES / "seqloop_sweep_known.txt"
DROOP = CASES / "seqloop_droop_known.txt"
RETURN = CASES / "seqloop_return_known.txt"
SCHEDULE = seqloop.Schedule(vdd=3.3)
VDDD = 1.2
DROOP_CASE = seqloop.Droop(vdd=3.3, vddd=VDDD)
RETURN_WAKE = 700.5e-6
RETURN_CASE = seqloop.Return(vdd=3.3, vddd=VDDD, wake=RETURN_WAKE)
CODE_31 = {name: 5e-6 * 62 / 77 for name in seqloop.CURRENTS}
HEADER = """* typ_3p3V_27C
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=3.3
.param vddd=1.2
"""

# In the dip READY and AWAKE fall over straight segments while VDDD moves too, so each crosses half
# of VDDD where their difference, 0.87 and 0.8697 V before and -0.32997 and -0.33 V after, is zero.
READY_DIP_FALL_US = 340.9 + 0.0001 * 0.87 / (0.87 + 0.32997)
AWAKE_DIP_FALL_US = 340.899 + 0.001 * 0.8697 / (0.8697 + 0.33)

# Every case file is built from straight segments, so each figure is exact (us).
KNOWN_FIGURES = {
    "ready_bad_us": 0.0,
    "ready_margin_powerup_us": 43.00005 - 36.94,
    "ready_margin_sleep_us": 65.00101 - 65.00015,
    "ready_margin_wake_us": 90.16005 - 87.48,
    "ready_margin_brownout_us": 141.1 - 134.78005,
    "ready_margin_return_us": 290.38005 - 279.9,
    "ready_margin_dip_us": 340.9501 - READY_DIP_FALL_US,
    "ready_margin_dip_return_us": 352.50005 - 347.985,
}
KNOWN_AWAKE = {"awake_lag_ns": 85.011e3 - 85.001e3, "dip_outside_us": 347.985 - 340.9501,
               "awake_lead_dip_ns": (340.9501 - AWAKE_DIP_FALL_US) * 1e3,
               "ready_after_awake_dip_ns": (READY_DIP_FALL_US - AWAKE_DIP_FALL_US) * 1e3,
               "vddd_at_dip_sleep_v": 0.6606 - 0.0006 * (AWAKE_DIP_FALL_US - 340.899) / 0.001}

# The droop file: AWAKE falls from VDDD to 0 V over 460 to 460.001 us, READY 1.2 ns later, the outputs
# from 5 uA at 460.010 us to 0 at 460.110 us, and VDDD falls 0.9 V in 1 ms from 70 us.
KNOWN_DROOP = {"ready_margin_droop_us": 460.011 - 460.0017, "awake_lead_droop_ns": (460.011 - 460.0005) * 1e3,
               "ready_after_awake_droop_ns": 1.2, "vddd_at_droop_sleep_v": 1.2 - 0.9 * 390.0005e-6 / 1e-3}

# The return file: VDDD from 0 V at 60 us to 1.2 V at 1060 us, AWAKE up over 700 to 700.001 us, the
# outputs from 0 at 700.5 us to code 31 at 702.5 us, READY up at 705.70005 us.
KNOWN_RETURN = {"ready_margin_vddd_return_us": 705.70005 - (702.5 - 2 * 0.01),
                "vddd_at_wake_v": 1.2 * 640.0005e-6 / 1e-3, "return_code_error_pct": 0.0}


def table_with(**columns):
    """A transient table on two points a microsecond, flat at 5 uA and asleep from 65 to 85 us unless
    a column is given. AWAKE follows EN unless it is given."""
    times = [index * 0.5e-6 for index in range(int(SCHEDULE.stop / 0.5e-6) + 1)]
    enable = [0.0 if SCHEDULE.sleep <= time < SCHEDULE.wake else VDDD for time in times]
    table = {"scale": times, "v(vdd)": [3.3] * len(times), "v(vddd)": [VDDD] * len(times), "v(en)": enable,
             "v(rst_n)": [VDDD] * len(times), "v(ready)": [0.0] * len(times)}
    for name in seqloop.CURRENTS:
        table[name] = [5e-6] * len(times)
    for name, shape in columns.items():
        table[name.replace("_", "(", 1) + ")" if name.startswith("v_") else name] = [shape(t) for t in times]
    table.setdefault("v(awake)", list(table["v(en)"]))
    return table


def step(at, before, after):
    return lambda time: before if time < at else after


def write(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return path


# Reading waveform files

def test_known_file_reads_every_vector():
    table = seqloop.read_table(KNOWN, seqloop.WAVES)
    print(f"{len(table['scale'])} points")
    assert set(table) == {"scale", *seqloop.WAVES}
    assert table["scale"][0] == 0 and table["scale"][-1] == pytest.approx(357e-6)
    assert all(len(column) == len(table["scale"]) for column in table.values())


def test_missing_file_fails(tmp_path):
    with pytest.raises(seqloop.MeasurementError, match="no waveform file"):
        seqloop.read_table(tmp_path / "seqloop_tran.txt", seqloop.WAVES)


def test_garbled_file_fails():
    with pytest.raises(seqloop.MeasurementError, match="fields"):
        seqloop.read_table(GARBLED, seqloop.WAVES)


@pytest.mark.parametrize("spoil", [
    lambda rows: rows[:1],
    lambda rows: [],
    lambda rows: [rows[0]] + [rows[1].replace("0.00000000e+00", "nan", 1)] + rows[2:],
    lambda rows: [rows[0]] + [rows[1].replace("0.00000000e+00", "value", 1)] + rows[2:],
    lambda rows: [rows[0].replace("isrc3", "isrc4")] + rows[1:],
    lambda rows: [rows[0].replace("v(awake)", "v(asleep)")] + rows[1:],
], ids=["no points", "empty", "not a number", "text", "vector missing", "awake missing"])
def test_spoiled_file_fails(tmp_path, spoil):
    rows = KNOWN.read_text().splitlines()
    path = write(tmp_path / "seqloop_tran.txt", spoil(rows))
    with pytest.raises(seqloop.MeasurementError):
        seqloop.read_table(path, seqloop.WAVES)


# Stretches on sampled waveforms

def test_above_interpolates_both_crossings():
    stretches = seqloop.above([0, 1, 2, 3, 4], [0, 0, 1, 1, 0], 0.25)
    assert stretches == [pytest.approx((1.25, 3.75))]


def test_above_keeps_a_stretch_open_at_either_end():
    assert seqloop.above([0, 1, 2], [1, 0, 1], 0.5) == [(0, 0.5), (1.5, 2)]


def test_outside_sees_both_directions():
    stretches = seqloop.outside([0, 1, 2, 3, 4], [5.0, 5.2, 5.0, 4.8, 5.0], 5.0)
    assert len(stretches) == 2
    assert stretches[0] == pytest.approx((0.25, 1.75))
    assert stretches[1] == pytest.approx((2.25, 3.75))


@pytest.mark.parametrize("order", [1, -1])
def test_union_and_intersect_take_stretches_in_any_order(order):
    first = [(0.0, 2.0), (5.0, 7.0), (1.0, 3.0)][::order]
    second = [(6.0, 9.0), (2.5, 5.5)][::order]
    assert seqloop.union(first) == [(0.0, 3.0), (5.0, 7.0)]
    assert seqloop.intersect(first, second) == [(2.5, 3.0), (5.0, 5.5), (6.0, 7.0)]
    assert seqloop.total(seqloop.intersect(first, second)) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_first_edge_takes_the_earliest_in_the_window(order):
    stretches = [(1.0, 2.0), (4.0, 6.0), (3.0, 3.5)][::order]
    assert seqloop.first_edge(stretches, 2.5, 10, True, "none") == 3.0
    assert seqloop.first_edge(stretches, 2.5, 10, False, "none") == 3.5
    with pytest.raises(seqloop.MeasurementError):
        seqloop.first_edge(stretches, 6.5, 10, True, "none")


def test_average_of_a_ramp():
    assert seqloop.average([0, 10], [0, 10], 2, 6) == pytest.approx(4)
    with pytest.raises(seqloop.MeasurementError):
        seqloop.average([0, 10], [0, 10], 8, 12)


# Figures on the known transient

def test_known_transient_gives_its_figures():
    figures, reference = seqloop.measure(seqloop.read_table(KNOWN, seqloop.WAVES), SCHEDULE)
    print(figures)
    assert sorted(figures) == sorted({**KNOWN_FIGURES, **KNOWN_AWAKE})
    for name, value in {**KNOWN_FIGURES, **KNOWN_AWAKE}.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert all(value == pytest.approx(5e-6) for value in reference.values())


def test_early_ready_counts_its_time_with_outputs_outside():
    figures, _ = seqloop.measure(seqloop.read_table(EARLY, seqloop.WAVES), SCHEDULE)
    print(figures)
    assert figures["ready_bad_us"] == pytest.approx(36.94 - 33.00005, abs=1e-6)
    assert figures["ready_margin_powerup_us"] == pytest.approx(33.00005 - 36.94, abs=1e-6)
    assert figures["ready_margin_wake_us"] == pytest.approx(KNOWN_FIGURES["ready_margin_wake_us"], abs=1e-6)


def test_ready_after_en_falls_counts_in_the_sleep_margin_only():
    # READY falls 0.6 us after EN, the outputs 0.2 us after EN: a sleep overlap, not ready_bad
    en = ready_shape(*(value * 1e-6 for value in (0, 65, 85, 1000, 1000)))
    ready = ready_shape(*(value * 1e-6 for value in (44, 65.6, 91, 135, 291)))
    outputs = output_shape(*(value * 1e-6 for value in (38, 65.2, 87, 144, 280)))
    table = table_with(v_en=en, v_ready=ready, **{name: outputs for name in seqloop.CURRENTS})
    figures, _ = seqloop.measure(table, SCHEDULE)
    assert figures["ready_bad_us"] == 0
    assert figures["ready_margin_sleep_us"] < -0.3


def test_ready_while_en_is_high_counts_in_ready_bad():
    ready = ready_shape(*(value * 1e-6 for value in (36, 65.5, 91, 135, 291)))
    outputs = output_shape(*(value * 1e-6 for value in (38, 66, 87, 144, 280)))
    table = table_with(v_ready=ready, **{name: outputs for name in seqloop.CURRENTS})
    figures, _ = seqloop.measure(table, SCHEDULE)
    assert figures["ready_bad_us"] > 1.5


def ready_shape(rise_up, fall_sleep, rise_wake, fall_brownout, rise_return):
    def level(time):
        high = (rise_up <= time < fall_sleep or rise_wake <= time < fall_brownout or time >= rise_return)
        return VDDD if high else 0.0
    return level


def output_shape(on_up, off_sleep, on_wake, off_brownout, on_return):
    def level(time):
        high = (on_up <= time < off_sleep or on_wake <= time < off_brownout or time >= on_return)
        return 5e-6 if high else 0.0
    return level


TIMES_US = dict(rise_up=44, fall_sleep=65.5, rise_wake=91, fall_brownout=135, rise_return=291)
ON_US = dict(on_up=38, off_sleep=66, on_wake=87, off_brownout=144, on_return=280)


# Steps on the half-microsecond grid cross their levels by interpolation from the sample before.
def ready_edge_us(at):
    return at - 0.5 * 0.5


def output_on_us(at):
    return at - 0.5 * (1 - 0.99)


def output_off_us(at):
    return at - 0.5 * (1 - 0.01)


READY_RISES_US = [ready_edge_us(TIMES_US[key]) for key in ("rise_up", "rise_wake", "rise_return")]


def shifted(on, output, **late):
    moved = {key: (value + late.get(key, 0)) * 1e-6 for key, value in on.items()}
    return {output: output_shape(**moved)}


@pytest.mark.parametrize("late_output, early_output", [("isnk0", "isrc3"), ("isrc3", "isnk0")])
def test_last_output_to_settle_sets_each_margin(late_output, early_output):
    ready = ready_shape(**{key: value * 1e-6 for key, value in TIMES_US.items()})
    columns = {"v_ready": ready}
    columns.update(shifted(ON_US, late_output, on_up=2, on_wake=1.5, on_return=3))
    columns.update(shifted(ON_US, early_output))
    for name in seqloop.CURRENTS:
        if name not in columns:
            columns[name] = output_shape(**{key: value * 1e-6 for key, value in ON_US.items()})
    figures, _ = seqloop.measure(table_with(**columns), SCHEDULE)
    print(figures)
    assert figures["ready_margin_powerup_us"] == pytest.approx(READY_RISES_US[0] - output_on_us(40))
    assert figures["ready_margin_wake_us"] == pytest.approx(READY_RISES_US[1] - output_on_us(88.5))
    assert figures["ready_margin_return_us"] == pytest.approx(READY_RISES_US[2] - output_on_us(283))
    assert figures["ready_bad_us"] == 0


@pytest.mark.parametrize("first_output, second_output", [("isnk2", "isrc1"), ("isrc1", "isnk2")])
def test_first_output_to_leave_sets_the_brownout_margin(first_output, second_output):
    ready = ready_shape(**{key: value * 1e-6 for key, value in TIMES_US.items()})
    columns = {"v_ready": ready}
    columns.update(shifted(ON_US, first_output, off_brownout=-4))
    columns.update(shifted(ON_US, second_output, off_brownout=-2))
    for name in seqloop.CURRENTS:
        if name not in columns:
            columns[name] = output_shape(**{key: value * 1e-6 for key, value in ON_US.items()})
    figures, _ = seqloop.measure(table_with(**columns), SCHEDULE)
    print(figures)
    assert figures["ready_margin_brownout_us"] == pytest.approx(output_off_us(140) - ready_edge_us(135))
    assert figures["ready_margin_sleep_us"] == pytest.approx(output_off_us(66) - ready_edge_us(65.5))


def test_ready_held_through_the_brownout_fails():
    ready = ready_shape(44e-6, 65.5e-6, 91e-6, 1.0, 2.0)
    columns = {"v_ready": ready}
    for name in seqloop.CURRENTS:
        columns[name] = output_shape(**{key: value * 1e-6 for key, value in ON_US.items()})
    with pytest.raises(seqloop.MeasurementError, match="READY never fell in the brown-out"):
        seqloop.measure(table_with(**columns), SCHEDULE)


def test_outputs_that_never_start_fail():
    columns = {name: step(0, 0.0, 0.0) for name in seqloop.CURRENTS}
    with pytest.raises(seqloop.MeasurementError, match="settles at"):
        seqloop.measure(table_with(**columns), SCHEDULE)


# VDDD dip and AWAKE

def known_with(name, change):
    """The known transient with one column changed at every point that change(time) returns a value for."""
    table = seqloop.read_table(KNOWN, seqloop.WAVES)
    moved = [change(time) for time in table["scale"]]
    table[name] = [value if new is None else new for value, new in zip(table[name], moved)]
    return table


def test_ready_that_falls_after_the_outputs_in_the_dip_counts_in_ready_bad():
    # READY held at 1.2 V up to the 341 us point falls linearly to the 346 us point, with VDDD at 0.6 V
    # on both, so it crosses half of VDDD at 344.75 us
    table = known_with("v(ready)", lambda time: VDDD if 340.9e-6 < time <= 341.0e-6 else None)
    figures, _ = seqloop.measure(table, SCHEDULE)
    print(figures)
    assert figures["ready_bad_us"] == pytest.approx(344.75 - 340.9501, abs=1e-6)
    assert figures["ready_margin_dip_us"] == pytest.approx(340.9501 - 344.75, abs=1e-6)


def test_ready_held_through_the_dip_fails():
    table = known_with("v(ready)", lambda time: VDDD if time > 340.9e-6 else None)
    with pytest.raises(seqloop.MeasurementError, match="READY never fell in the VDDD dip"):
        seqloop.measure(table, SCHEDULE)


def test_dip_that_leaves_the_core_awake_gives_no_dip_margin():
    table = seqloop.read_table(KNOWN, seqloop.WAVES)
    for name in ("v(ready)", "v(awake)", *seqloop.CURRENTS):
        table[name] = [table[name][index] if time < 340e-6 else table[name][-1]
                       for index, time in enumerate(table["scale"])]
    figures, _ = seqloop.measure(table, SCHEDULE)
    print(figures)
    assert figures["dip_outside_us"] == 0 and figures["ready_bad_us"] == 0
    assert "ready_margin_dip_us" not in figures and "ready_margin_dip_return_us" not in figures
    assert "awake_lead_dip_ns" not in figures


@pytest.mark.parametrize("first_output, second_output", [("isnk1", "isrc2"), ("isrc2", "isnk1")])
def test_first_output_to_leave_sets_the_dip_margin(first_output, second_output):
    # The first output falls to 4 uA at 340.95 us, so it leaves 1 % 0.0499 of the way from 340.9001 us.
    table = known_with(first_output, lambda time: 4e-6 if time == pytest.approx(340.95e-6, abs=1e-12) else None)
    figures, _ = seqloop.measure(table, SCHEDULE)
    print(figures)
    assert figures["ready_margin_dip_us"] == pytest.approx(340.9001 + 0.05 * 0.0499 - READY_DIP_FALL_US, abs=1e-6)
    assert figures["dip_outside_us"] == pytest.approx(347.985 - 340.9001 - 0.05 * 0.0499, abs=1e-6)


def shaped(**columns):
    ready = ready_shape(**{key: value * 1e-6 for key, value in TIMES_US.items()})
    outputs = output_shape(**{key: value * 1e-6 for key, value in ON_US.items()})
    return table_with(v_ready=ready, **{name: outputs for name in seqloop.CURRENTS}, **columns)


def test_awake_lag_counts_from_en():
    # both steps fall between points of the half-microsecond grid, 1.5 us apart
    table = shaped(v_en=lambda time: 0.0 if 65.2e-6 <= time < 85.2e-6 else VDDD,
                   v_awake=lambda time: 0.0 if 65.2e-6 <= time < 86.7e-6 else VDDD)
    figures, _ = seqloop.measure(table, SCHEDULE)
    assert figures["awake_lag_ns"] == pytest.approx(1500)


def test_awake_that_never_rises_fails():
    with pytest.raises(seqloop.MeasurementError, match="AWAKE never rose at the wake"):
        seqloop.measure(shaped(v_awake=lambda time: 0.0), SCHEDULE)


def test_short_transient_fails():
    table = seqloop.read_table(KNOWN, seqloop.WAVES)
    keep = sum(1 for time in table["scale"] if time <= 300e-6)
    short = {name: column[:keep] for name, column in table.items()}
    with pytest.raises(seqloop.MeasurementError, match="covers"):
        seqloop.measure(short, SCHEDULE)


# Droop and return of VDDD

def test_known_droop_gives_its_figures():
    figures, reference = seqloop.measure_droop(seqloop.read_table(DROOP, seqloop.WAVES), DROOP_CASE)
    print(figures)
    assert sorted(figures) == sorted({"ready_bad_droop_us", *KNOWN_DROOP})
    assert figures["ready_bad_droop_us"] == 0
    for name, value in KNOWN_DROOP.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert all(value == pytest.approx(5e-6) for value in reference.values())


def droop_with(name, change):
    table = seqloop.read_table(DROOP, seqloop.WAVES)
    table[name] = [change(time, value) for time, value in zip(table["scale"], table[name])]
    return table


def test_ready_that_outlasts_the_outputs_in_the_droop_counts():
    # READY follows VDDD until the 460.110 us point and falls to the 1070 us point, so it crosses half
    # of VDDD where 1.2 - 0.9 (t - 70 us) / 1 ms falls twice as fast as it, at 460.110 us plus the rest
    table = droop_with("v(ready)", lambda time, value: value if time < 460.0022e-6 or time > 460.2e-6
                       else 1.2 - 0.9 * (time - 70e-6) / 1e-3)
    figures, _ = seqloop.measure_droop(table, DROOP_CASE)
    print(figures)
    assert figures["ready_bad_droop_us"] > 0.09
    assert figures["ready_margin_droop_us"] < -0.09


def test_ready_that_never_rises_before_the_droop_fails():
    with pytest.raises(seqloop.MeasurementError, match="never rose before the droop"):
        seqloop.measure_droop(droop_with("v(ready)", lambda time, value: 0.0), DROOP_CASE)


def test_droop_that_never_puts_the_core_asleep_fails():
    table = seqloop.read_table(DROOP, seqloop.WAVES)
    for name in seqloop.CURRENTS:
        table[name] = [5e-6 if time > 40e-6 else value for time, value in zip(table["scale"], table[name])]
    with pytest.raises(seqloop.MeasurementError, match="no output left"):
        seqloop.measure_droop(table, DROOP_CASE)


def test_known_return_gives_its_figures():
    figures, reference = seqloop.measure_return(seqloop.read_table(RETURN, seqloop.WAVES), RETURN_CASE, CODE_31)
    print(figures)
    assert sorted(figures) == sorted({"ready_bad_return_us", *KNOWN_RETURN})
    assert figures["ready_bad_return_us"] == 0
    for name, value in KNOWN_RETURN.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert all(value == pytest.approx(5e-6 * 62 / 77) for value in reference.values())


@pytest.mark.parametrize("order", [1, -1])
def test_return_code_error_takes_the_worst_output(order):
    codes = dict(CODE_31)
    names = ["isnk3", "isrc0"][::order]
    codes[names[0]] *= 1.002
    codes[names[1]] *= 0.995
    figures, _ = seqloop.measure_return(seqloop.read_table(RETURN, seqloop.WAVES), RETURN_CASE, codes)
    assert figures["return_code_error_pct"] == pytest.approx((1 / 0.995 - 1) * 100)


def test_ready_before_the_outputs_settle_counts_in_the_return():
    # READY up at 701.5 us while the outputs are still rising to 702.48 us
    table = seqloop.read_table(RETURN, seqloop.WAVES)
    table["v(ready)"] = [vddd if time >= 701.5e-6 else 0.0 for time, vddd in zip(table["scale"], table["v(vddd)"])]
    figures, _ = seqloop.measure_return(table, RETURN_CASE, CODE_31)
    print(figures)
    assert figures["ready_bad_return_us"] > 0.9
    assert figures["ready_margin_vddd_return_us"] < -0.9


@pytest.mark.parametrize("wake", [701.2e-6, 698e-6], ids=["clock after AWAKE", "clock long before AWAKE"])
def test_wake_outside_the_clock_window_fails(wake):
    case = seqloop.Return(vdd=3.3, vddd=VDDD, wake=wake)
    with pytest.raises(seqloop.MeasurementError, match="outside the start of the clock window"):
        seqloop.measure_return(seqloop.read_table(RETURN, seqloop.WAVES), case, CODE_31)


def test_logic_levels_read_against_vddd_and_a_floor():
    table = {"scale": [0, 1, 2, 3], "v(vddd)": [0.0, 0.04, 0.6, 0.6], "v(ready)": [0.02, 0.06, 0.2, 0.4]}
    # against half of the 0.1 V floor on the first two points, half of VDDD on the others
    stretches = seqloop.high(table, "v(ready)")
    assert stretches == [pytest.approx((0.75, 1 + 0.01 / 0.11)), pytest.approx((2.5, 3))]


# Supply sweep

def test_known_sweep_stops_at_the_first_output_outside():
    assert seqloop.lowest_working(seqloop.read_table(SWEEP, seqloop.CURRENTS)) == pytest.approx(2.4)


def sweep_table(supplies, drops):
    table = {"scale": supplies}
    for name in seqloop.CURRENTS:
        table[name] = [5e-6 * drops.get(name, {}).get(supply, 1.0) for supply in supplies]
    return table


@pytest.mark.parametrize("first, second", [("isnk1", "isrc2"), ("isrc2", "isnk1")])
def test_sweep_takes_the_highest_failing_supply_of_any_output(first, second):
    supplies = [3.0, 2.9, 2.8, 2.7, 2.6, 2.5]
    table = sweep_table(supplies, {first: {2.7: 0.98, 2.6: 0.9, 2.5: 0.8}, second: {2.5: 0.95}})
    assert seqloop.lowest_working(table) == 2.8


def test_sweep_that_never_fails_or_starts_off_fails():
    supplies = [3.0, 2.9, 2.8]
    with pytest.raises(seqloop.MeasurementError, match="sweep's end"):
        seqloop.lowest_working(sweep_table(supplies, {}))
    with pytest.raises(seqloop.MeasurementError, match="outside"):
        seqloop.lowest_working(sweep_table(supplies, {"isnk0": {3.0: 0.0}}))
    with pytest.raises(seqloop.MeasurementError, match="monotonically"):
        seqloop.lowest_working(sweep_table([3.0, 2.8, 2.9], {}))


# Decks

def test_clock_windows_cover_every_count_at_50_mhz():
    windows = SCHEDULE.clock_windows()
    releases = SCHEDULE.releases()
    print([(start * 1e6, end * 1e6) for start, end in windows])
    assert releases == pytest.approx([50e-6 * 2.5 / 3.3, 85e-6, 220e-6 + 100e-6 * 1.5 / 2.3, 347e-6])
    for (start, end), release in zip(windows, releases):
        assert release + seqloop.CLOCK_LAG <= start < release + seqloop.CLOCK_LAG + 20e-9
        assert end - start > seqloop.COUNT_CYCLES * 20e-9 + seqloop.CLOCK_TAIL - 1e-12
        assert round(start / 20e-9, 6) == round(start / 20e-9)
    assert all(end < later for (_, end), (later, _) in zip(windows, windows[1:]))
    assert windows[-1][1] < SCHEDULE.stop


def test_no_clock_while_en_is_low_or_vddd_dips():
    windows = SCHEDULE.clock_windows()
    quiet = [(SCHEDULE.sleep, SCHEDULE.wake), (SCHEDULE.dip, SCHEDULE.dip_back)]
    assert not [window for window in windows for start, end in quiet if window[0] < end and window[1] > start]


def test_case_windows_cover_the_count():
    droop = DROOP_CASE.clock_windows()
    assert len(droop) == 1 and droop[0][0] == pytest.approx(math.ceil((50e-6 * 2.5 / 3.3 + 0.2e-6) / 20e-9) * 20e-9)
    assert droop[0][1] < DROOP_CASE.start
    (start, end), = RETURN_CASE.clock_windows()
    print(start * 1e6, end * 1e6, RETURN_CASE.stop * 1e6)
    assert RETURN_WAKE - 1e-6 <= start < RETURN_WAKE - 1e-6 + 20e-9
    assert end - start >= (seqloop.COUNT_CYCLES + 75) * 20e-9 - 1e-12
    assert RETURN_CASE.stop == pytest.approx(end + 5e-6)


def test_transient_deck_holds_the_bench_conditions():
    text = seqloop.transient_deck("/run/header.spice", "/run/cells.spice", ["/p/core.sp", "/p/top.sp"],
                                  "/p/loads.inc", "/pdk/cells.spice", "seqloop_count.vvp", SCHEDULE, VDDD)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert re.findall(r'(?m)^\.include "(.*)"$', text) == ["/run/header.spice", "/run/cells.spice", "/p/core.sp",
                                                            "/p/top.sp", "/p/loads.inc", "/pdk/cells.spice"]
    for line in ["VREFS vref_src 0 1.2", "RREF vref_src VREF 20k", "REN en_src EN 1k", "VLOAD VLOAD VDD 0",
                 "RRST rst_src RST_N 1k", "RCLK clk_src CLK 100", "set num_threads=1"]:
        assert line in lines
    for bit in range(5):
        level = "{vddd}" if 16 >> bit & 1 else "0"
        assert f"VTR{bit} trim_src{bit} 0 {level}" in lines
        assert f"RTR{bit} trim_src{bit} TRIM{bit} 1k" in lines
    assert "VDD VDD 0 PWL(0 0 5e-05 3.3 0.0001 3.3 0.0002 1 0.00022 1 0.00032 3.3)" in lines
    supply = re.findall(r"(?m)^VDDD VDDD 0 PWL\((.*)\)$", text)
    values = [float(value) for value in supply[0].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[:2] == [(0, 1.2), (340e-6, 1.2)] and points[-1] == pytest.approx((347e-6, 1.2))
    assert (341e-6, 0.6) in points and (346e-6, 0.6) in points and len(points) == 43
    for time, level in points[1:]:
        expected = 1.2 - 0.6 * min(1, (time - 340e-6) / 1e-6) + 0.6 * max(0, (time - 346e-6) / 1e-6)
        assert level == pytest.approx(expected, abs=1e-9)
    assert all(later - earlier <= 50e-9 * 1.001 for (earlier, _), (later, _) in zip(points[1:21], points[2:22]))
    assert "in_low=2.5 in_high=2.5" in text
    assert "X1 VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE " \
        "wattle_bias" in lines
    assert "CAWAKE AWAKE 0 2e-14" in lines
    pulses = re.findall(r"(?m)^VCLK\d \S+ \S+ PULSE\(0 1.2 (\S+) 1e-09 1e-09 9e-09 2e-08 (\d+)\)$", text)
    assert len(pulses) == 4
    assert [int(count) for _, count in pulses] == [seqloop.COUNT_CYCLES + 25] * 4
    assert "tran 10n 0.000357 0 1e-07" in lines
    assert "alter" not in text


def test_every_deck_gates_ready_in_the_routed_cells_on_vddd():
    decks = [seqloop.transient_deck("h", "n", [], "l", "s", "seqloop_count.vvp", SCHEDULE, VDDD),
             seqloop.droop_deck("h", "n", [], "l", "s", "seqloop_count.vvp", DROOP_CASE),
             seqloop.return_deck("h", "n", [], "l", "s", "seqloop_count.vvp", RETURN_CASE)]
    for text in decks:
        lines = text.splitlines()
        for line in ["XINRST rst_n_in RST_N VDDD VSS sg13g2_buf_1", "XINEN en_in EN VDDD VSS sg13g2_buf_1",
                     "XINAWAKE awake_in AWAKE VDDD VSS sg13g2_buf_1",
                     "XRUN run rst_n_in en_in awake_in VDDD VSS sg13g2_and3_1",
                     "XRUNBUF run_flops run VDDD VSS sg13g2_buf_1",
                     "XGATE ready_gate counted run VDDD VSS sg13g2_and2_1",
                     "XOUT READY ready_gate VDDD VSS sg13g2_buf_1", "CREADY READY 0 3e-14",
                     "BCLK clk_seen 0 V = v(CLK) * 1.2 / max(v(VDDD), 0.1)",
                     "BRUN run_seen 0 V = v(run_flops) * 1.2 / max(v(VDDD), 0.1)",
                     "ALOGIC [clk_seen run_seen] [clk_d run_d] logic_in",
                     "ASEQ [clk_d run_d] [counted_d] sequencer",
                     "BCOUNT counted 0 V = v(counted_level) * max(v(VDDD), 0)"]:
            assert line in lines, line
        assert 'sim_args=["seqloop_count.vvp"]' in text
        assert ".model logic_in adc_bridge(in_low=0.6 in_high=0.6 " in text


def test_droop_deck_drives_the_pins_from_vddd_and_offsets_the_shifters():
    text = seqloop.droop_deck("h", "n", [], "l", "s", "seqloop_count.vvp", DROOP_CASE)
    lines = text.splitlines()
    assert "VDDD VDDD 0 PWL(0 1.2 7e-05 1.2 0.00107 0.3)" in lines
    assert "VDD VDD 0 PWL(0 0 5e-05 3.3)" in lines
    assert "REN VDDD EN 1k" in lines and "VENS" not in text
    assert [f"RTR{bit} VDDD TRIM{bit} 1k" for bit in range(5)] == [line for line in lines if line.startswith("RTR")]
    offsets = [line for line in lines if line.startswith("alter")]
    assert len(offsets) == 5 * 2 + 8
    assert "alter @n.x1.xlst4.xpdb.nsg13_hv_nmos[delvto]=0.019" in offsets
    assert "alter @n.x1.xlst0.xpd.nsg13_hv_nmos[delvto]=0.019" in offsets
    assert "alter @n.x1.xgood.xs8.nsg13_hv_nmos[delvto]=-0.0095" in offsets
    assert lines.index(offsets[-1]) < lines.index("tran 10n 0.00108 0 2e-07")
    assert f"wrdata {seqloop.DROOP_FILE} {' '.join(seqloop.WAVES)}" in text


def test_return_deck_ramps_vddd_with_vdd_up():
    text = seqloop.return_deck("h", "n", [], "l", "s", "seqloop_count.vvp", RETURN_CASE)
    lines = text.splitlines()
    assert "VDDD VDDD 0 PWL(0 0 6e-05 0 0.00106 1.2)" in lines
    assert "REN VDDD EN 1k" in lines
    assert len([line for line in lines if line.startswith("alter")]) == 18
    start, end = RETURN_CASE.clock_windows()[0]
    assert re.search(rf"(?m)^VCLK0 clk_src 0 PULSE\(0 1.2 {start:.6g} .* {round((end - start) / 20e-9)}\)$", text)
    assert f"wrdata {seqloop.RETURN_FILE} {' '.join(seqloop.WAVES)}" in text


def test_gate_deck_times_the_gate_alone_with_its_offset():
    text = seqloop.gate_deck("/run/header.spice", "/run/cells.spice", RETURN_CASE)
    lines = text.splitlines()
    assert re.findall(r'(?m)^\.include "(.*)"$', text) == ["/run/header.spice", "/run/cells.spice"]
    assert "XLSEN EN ENL ENLB VDDD VDD VSS lvl_shift" in lines and "XGOOD ENL ENI VDDD VDD VSS vddd_good" in lines
    assert "VDDD VDDD 0 PWL(0 0 6e-05 0 0.00106 1.2)" in lines
    offsets = [line for line in lines if line.startswith("alter")]
    assert offsets == [f"alter @n.xgood.xs{index}.nsg13_hv_nmos[delvto]=-0.0095" for index in range(1, 9)]
    assert "meas tran wake_s when v(ENI)=1.65 rise=1" in lines


def test_transient_deck_reads_pin_currents():
    text = seqloop.transient_deck("h", "n", [], "l", "s", "seqloop_count.vvp", SCHEDULE, VDDD)
    for index in range(4):
        assert f"let isnk{index} = i(vk{index}) - @ck{index}[i]" in text
        assert f"let isrc{index} = i(vs{index}) + @cs{index}[i]" in text
    assert f"wrdata {seqloop.TRANSIENT_FILE} {' '.join(seqloop.WAVES)}" in text


@pytest.mark.parametrize("program", ["Seqloop_count.vvp", "/run/seqloop_count.vvp"])
def test_transient_deck_refuses_a_program_that_ngspice_would_mangle(program):
    with pytest.raises(ValueError):
        seqloop.transient_deck("h", "n", [], "l", "s", program, SCHEDULE, VDDD)


def test_sweep_deck_runs_down_from_the_corner_supply():
    text = seqloop.sweep_deck("h", "n", [], "l", 2.7)
    assert "dc VDD 2.7 1 -0.01" in text.splitlines()
    assert f"wrdata {seqloop.SWEEP_FILE} {' '.join(seqloop.CURRENTS)}" in text


# The command on a stand-in simulator

class FakeTools:
    """Stands in for subprocess.run: writes what iverilog and ngspice would leave in the run folder."""

    def __init__(self, transient=KNOWN, sweep=SWEEP, droop=DROOP, returning=RETURN, wake=RETURN_WAKE, fail=None,
                 returncode=1):
        self.files = {"seqloop_tran.sp": (transient, seqloop.TRANSIENT_FILE),
                      "seqloop_sweep.sp": (sweep, seqloop.SWEEP_FILE),
                      "seqloop_droop.sp": (droop, seqloop.DROOP_FILE),
                      "seqloop_return.sp": (returning, seqloop.RETURN_FILE)}
        self.wake = wake
        self.fail, self.returncode = fail, returncode
        self.calls = []

    def __call__(self, argv, cwd, stdout, **options):
        folder = Path(cwd)
        name = argv[-1]
        self.calls.append(name)
        if self.fail and self.fail in " ".join(argv):
            stdout.write("Error: the stand-in failed here\n")
            return subprocess.CompletedProcess(argv, self.returncode)
        if argv[0] == "iverilog":
            Path(argv[argv.index("-o") + 1]).write_text("#! vvp\n")
        elif name == "seqloop_gate.sp" and self.wake is not None:
            stdout.write(f"wake_s              =  {self.wake:e}\n")
        elif name in self.files and self.files[name][0]:
            assert (folder / "seqloop_count.vvp").is_file()
            source, written = self.files[name]
            shutil.copy(source, folder / written)
        stdout.write("Note: Simulation executed from .control section\n")
        return subprocess.CompletedProcess(argv, 0)


@pytest.fixture
def run_folder(tmp_path):
    osdi = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        (osdi / name).write_bytes(b"")
    cells = tmp_path / "pdk" / seqloop.STDCELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* standard cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text("* leaf cells\n")
    environ = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
               "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "typ_3p3V_27C", "PDK_ROOT": str(tmp_path / "pdk")}
    return folder, environ


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_command_prints_the_known_figures(run_folder, capsys):
    folder, environ = run_folder
    tools = FakeTools()
    assert seqloop.main([], environ, tools, ROOT) == 0
    captured = capsys.readouterr()
    print(captured.err)
    figures = printed(captured.out)
    assert tools.calls == [str(ROOT / "logic/seqloop_count.sv"), "seqloop_sweep.sp", "seqloop_tran.sp",
                           "seqloop_droop.sp", "seqloop_gate.sp", "seqloop_return.sp"]
    assert figures["supervisor_v"] == 2.5
    assert figures["vdd_working_min_v"] == pytest.approx(2.4)
    assert figures["supervisor_margin_v"] == pytest.approx(0.1)
    assert figures["ready_bad_us"] == 0 and figures["ready_bad_main_us"] == 0
    for name, value in {**KNOWN_FIGURES, **KNOWN_DROOP, **KNOWN_RETURN}.items():
        if name != "ready_bad_us":
            assert figures[name] == pytest.approx(value, abs=1e-4), name
    assert (folder / "seqloop_tran.sp").is_file() and (folder / ".spiceinit").is_file()
    assert (folder / "seqloop_return.sp").is_file() and (folder / "seqloop_gate.sp").is_file()


def write_table(path, table):
    names = list(seqloop.WAVES)
    rows = ["time " + " ".join(names)]
    rows += [" ".join(f"{value:.10e}" for value in [time] + [table[name][index] for name in names])
             for index, time in enumerate(table["scale"])]
    return write(path, rows)


def test_command_adds_every_case_into_the_row(run_folder, capsys, tmp_path):
    # READY follows VDDD past the outputs' fall in the droop, as in the case above
    table = droop_with("v(ready)", lambda time, value: value if time < 460.0022e-6 or time > 460.2e-6
                       else 1.2 - 0.9 * (time - 70e-6) / 1e-3)
    _, environ = run_folder
    assert seqloop.main([], environ, FakeTools(droop=write_table(tmp_path / "late.txt", table)), ROOT) == 0
    figures = printed(capsys.readouterr().out)
    print(figures)
    assert figures["ready_bad_droop_us"] > 0.09 and figures["ready_bad_main_us"] == 0
    assert figures["ready_bad_us"] == pytest.approx(figures["ready_bad_droop_us"])


@pytest.mark.parametrize("tools", [
    FakeTools(fail="iverilog"),
    FakeTools(fail="seqloop_sweep.sp"),
    FakeTools(fail="seqloop_tran.sp"),
    FakeTools(fail="seqloop_tran.sp", returncode=0),
    FakeTools(fail="seqloop_droop.sp"),
    FakeTools(fail="seqloop_gate.sp"),
    FakeTools(fail="seqloop_return.sp"),
    FakeTools(transient=None),
    FakeTools(sweep=None),
    FakeTools(droop=None),
    FakeTools(returning=None),
    FakeTools(wake=None),
    FakeTools(wake=701.2e-6),
    FakeTools(transient=GARBLED),
    FakeTools(droop=GARBLED),
    FakeTools(returning=GARBLED),
], ids=["iverilog fails", "sweep fails", "transient fails", "error with exit 0", "droop fails", "gate fails",
        "return fails", "no transient file", "no sweep file", "no droop file", "no return file", "no wake printed",
        "wake far from AWAKE", "garbled transient file", "garbled droop file", "garbled return file"])
def test_command_fails_without_a_figure(run_folder, capsys, tools):
    _, environ = run_folder
    assert seqloop.main([], environ, tools, ROOT) != 0
    captured = capsys.readouterr()
    print(captured.err)
    assert printed(captured.out) == {}
    assert "failed" in captured.err


def test_command_fails_when_the_return_ends_off_the_code(run_folder, capsys, tmp_path):
    # every output 1 % under code 31 at the end, more than half a step of the ladder
    rows = RETURN.read_text().splitlines()
    moved = [rows[0]] + [" ".join(field if index < 7 else f"{float(field) * 0.99:.8e}"
                                  for index, field in enumerate(row.split())) for row in rows[1:]]
    _, environ = run_folder
    assert seqloop.main([], environ, FakeTools(returning=write(tmp_path / "off.txt", moved)), ROOT) != 0
    captured = capsys.readouterr()
    print(captured.err)
    assert printed(captured.out) == {}
    assert "away from code 31" in captured.err


def test_command_without_the_standard_cells_fails(run_folder, capsys):
    _, environ = run_folder
    (Path(environ["PDK_ROOT"]) / seqloop.STDCELLS).unlink()
    assert seqloop.main([], environ, FakeTools(), ROOT) != 0
    assert printed(capsys.readouterr().out) == {}


def test_command_without_its_environment_fails(run_folder, capsys):
    _, environ = run_folder
    del environ["SIGNOFF_HEADER"]
    assert seqloop.main([], environ, FakeTools(), ROOT) != 0
    assert printed(capsys.readouterr().out) == {}


def test_command_refuses_a_supervisor_above_the_supply(run_folder, capsys):
    _, environ = run_folder
    assert seqloop.main(["--supervisor-v", "3.4"], environ, FakeTools(), ROOT) != 0
    assert printed(capsys.readouterr().out) == {}

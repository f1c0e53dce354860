# Logic bench tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from logic import bench, checks  # noqa: E402
from model import params  # noqa: E402

CASES = ROOT / "tests/cases"
SCHEDULE = checks.Schedule()
PARAMETERS = dict(params.TYPICAL)
TEMP = 27
VDDD = 1.2
STEP = 5e-9
TAU = 0.35e-6
EDGE = checks.READY_EDGE


def code_at(time):
    return [code for start, code in SCHEDULE.codes() if time >= start][-1]


def awake(time, wakes, lag=0.0):
    """Time since the latest wake, taken lag later, while awake, else None."""
    since = [time - start - lag for start, end in wakes if start + lag <= time < end]
    return since[0] if since else None


def waves(ready_edge=EDGE, ready_lag=STEP, clear_delay=2e-9, late=None, codes=code_at,
          clock=checks.CLOCK_PERIOD_S, awake_lag=0.0, from_en=False, clock_asleep=False):
    """Waveforms of a sequencer and model that behave as designed, unless told otherwise."""
    wakes = [(SCHEDULE.wake, SCHEDULE.sleep), (SCHEDULE.rewake, math.inf)]
    windows = SCHEDULE.clock_windows()
    if clock_asleep:
        windows = [windows[0], (SCHEDULE.rewake - 0.5e-6, SCHEDULE.stop)]
    late = dict(late or {})
    times = [index * STEP for index in range(round(SCHEDULE.stop / STEP) + 1)]
    table = {name: [] for name in checks.WAVES}
    table["time"] = times
    for time in times:
        table["v(en)"].append(VDDD if awake(time, wakes) is not None else 0.0)
        table["v(awake)"].append(VDDD if awake(time, wakes, awake_lag) is not None else 0.0)
        on = [start <= time < end for start, end in windows]
        phase = (time % clock) / clock
        table["v(clk)"].append(VDDD if any(on) and 0.25 <= phase < 0.75 else 0.0)

    # READY rises ready_lag after the counted CLK edge from the release, and falls with EN
    rises = []
    for start, _ in wakes:
        release = start if from_en else start + awake_lag
        edges = [edge for edge in checks.crossings(times, table["v(clk)"], VDDD / 2, True) if edge > release]
        rises.append(edges[ready_edge - 1] + ready_lag if len(edges) >= ready_edge else math.inf)
    for time in times:
        since = awake(time, wakes)
        high = since is not None and time >= rises[0 if time < SCHEDULE.sleep else 1]
        if since is None and SCHEDULE.sleep <= time < SCHEDULE.sleep + clear_delay:
            high = True
        table["v(ready)"].append(VDDD if high else 0.0)

        for name, pin in zip(checks.CURRENTS, checks.OUTPUTS):
            ratio = PARAMETERS["k_snk"] if pin in checks.SINKS else PARAMETERS["k_src"]
            target = params.reference_current(PARAMETERS, TEMP, codes(time)) * ratio
            start = None if since is None else since - late.get(pin, 0.0)
            table[name].append(0.0 if start is None or start < 0 else target * (1 - math.exp(-start / TAU)))
    return table


def failed(table):
    return [name for name, passed, _ in checks.evaluate(table, SCHEDULE, VDDD, PARAMETERS, TEMP) if not passed]


# Known answers

EDGE_CHECKS = [f"ready on CLK edge {EDGE}, first wake", f"ready on CLK edge {EDGE}, second wake"]


def test_sequencer_as_designed_passes():
    results = checks.evaluate(waves(), SCHEDULE, VDDD, PARAMETERS, TEMP)
    assert len(results) == 10
    assert [name for name, passed, _ in results if not passed] == []
    details = dict((name, detail) for name, _, detail in results)
    table = waves()
    en = checks.first_crossing(table["time"], table["v(en)"], VDDD / 2, True, 0, SCHEDULE.sleep)
    ready = checks.first_crossing(table["time"], table["v(ready)"], VDDD / 2, True, 0, SCHEDULE.sleep)
    assert 5.2e-6 < ready - en < 5.3e-6
    assert details["count at least 5 us"] == f"READY {(ready - en) * 1e6:.3f} us after EN at 50 MHz"
    assert details[EDGE_CHECKS[0]] == f"READY rose {EDGE} rising CLK edges after the release, 5.0 ns after the last"


def test_half_count_fails():
    assert failed(waves(ready_edge=EDGE // 2)) == EDGE_CHECKS + [
        "count at least 5 us", "ready low until the count after a stopped-clock sleep"]


@pytest.mark.parametrize("edge", [EDGE - 1, EDGE + 1])
def test_count_one_edge_off_fails(edge):
    assert failed(waves(ready_edge=edge)) == EDGE_CHECKS


def test_ready_late_after_its_edge_fails():
    assert failed(waves(ready_lag=15e-9)) == EDGE_CHECKS


def test_count_taken_from_the_later_awake():
    lag = SCHEDULE.clock_lag + 2 * checks.CLOCK_PERIOD_S
    assert failed(waves(awake_lag=lag)) == []
    assert failed(waves(awake_lag=lag, from_en=True)) == EDGE_CHECKS


def test_awake_that_never_rises_fails():
    table = waves()
    table["v(awake)"] = [0.0] * len(table["time"])
    results = {name: detail for name, passed, detail in checks.evaluate(table, SCHEDULE, VDDD, PARAMETERS, TEMP)
               if not passed}
    assert results == {name: "AWAKE never rose" for name in EDGE_CHECKS}


def test_clock_while_asleep_fails():
    with pytest.raises(checks.MeasurementError, match="while EN is low"):
        failed(waves(clock_asleep=True))


def test_ready_held_through_sleep_fails():
    assert failed(waves(clear_delay=SCHEDULE.rewake - SCHEDULE.sleep + 1e-6)) == [
        "ready clears with EN, CLK stopped", "ready low until the count after a stopped-clock sleep"]


def test_late_clear_fails():
    assert failed(waves(clear_delay=40e-9)) == [
        "ready clears with EN, CLK stopped", "ready low until the count after a stopped-clock sleep"]


def test_trim_kept_from_before_the_sleep_fails():
    def codes(time):
        return SCHEDULE.first_code if time < SCHEDULE.trim_awake else code_at(time)
    assert failed(waves(codes=codes)) == ["trim written asleep is in effect after the wake"]


def test_trim_ignored_while_awake_fails():
    def codes(time):
        return SCHEDULE.asleep_code if time >= SCHEDULE.trim_asleep else code_at(time)
    assert failed(waves(codes=codes)) == ["trim written awake moves the current"]


# Worst output, either way round

@pytest.mark.parametrize("pin", ["ISNK0", "ISRC3"])
def test_one_late_output_fails(pin):
    assert failed(waves(late={pin: 4e-6})) == ["ready after settling, first wake", "ready after settling, second wake"]


@pytest.mark.parametrize("pin", ["ISNK1", "ISRC2"])
def test_one_output_at_another_code_fails(pin):
    table = waves()
    name = checks.CURRENTS[checks.OUTPUTS.index(pin)]
    table[name] = [value * (46 + SCHEDULE.asleep_code) / (46 + SCHEDULE.first_code) if SCHEDULE.wake < time < SCHEDULE.trim_awake
                   else value for time, value in zip(table["time"], table[name])]
    results = {name: detail for name, passed, detail in checks.evaluate(table, SCHEDULE, VDDD, PARAMETERS, TEMP)
               if not passed}
    assert results == {"trim written asleep is in effect after the wake": f"{pin} at code {SCHEDULE.first_code}"}


# Inputs that must not give a figure

def test_code_between_steps_matches_none():
    current = params.reference_current(PARAMETERS, TEMP, 21.5) * PARAMETERS["k_snk"]
    assert checks.code_in_effect(current, PARAMETERS, TEMP, True) is None


def test_wrong_clock_fails():
    with pytest.raises(checks.MeasurementError, match="period"):
        failed(waves(clock=40e-9))


def test_short_transient_fails():
    table = {name: values[: len(values) // 2] for name, values in waves().items()}
    with pytest.raises(checks.MeasurementError, match="covers"):
        failed(table)


def test_output_that_never_wakes_fails():
    with pytest.raises(checks.MeasurementError, match="ISNK2 settles at 0 A"):
        failed(waves(late={"ISNK2": 20e-6}))


def test_output_still_moving_fails():
    times = [index * 1e-7 for index in range(101)]
    values = [5e-6 * time / times[-1] for time in times]
    with pytest.raises(checks.MeasurementError, match="still outside"):
        checks.settled_at(times, values, 1.1 * values[-1], 0.0, times[-1])


def test_table_round_trip(tmp_path):
    table = waves()
    names = ["time"] + list(checks.WAVES)
    path = tmp_path / "logic_tran.txt"
    rows = [" ".join(names)] + [" ".join(f"{table[name][index]:.9e}" for name in names)
                                for index in range(len(table["time"]))]
    path.write_text("\n".join(rows) + "\n")
    assert failed(checks.read_table(path)) == []


def test_missing_table_fails(tmp_path):
    with pytest.raises(checks.MeasurementError, match="no waveform file"):
        checks.read_table(tmp_path / "logic_tran.txt")


@pytest.mark.parametrize("name, message", [
    ("logic_tran_garbled.txt", "holds no number"),
    ("logic_tran_short_row.txt", "fields"),
    ("logic_tran_no_ready.txt", "no vector v\\(ready\\)"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(checks.MeasurementError, match=message):
        checks.read_table(CASES / name)


# Reset test output

@pytest.mark.parametrize("name, counts", [
    ("logic_reset_pass.log", (0, 0)), ("logic_reset_unknown.log", (1, 0)), ("logic_reset_wrong.log", (0, 1))])
def test_reset_counts_read(name, counts):
    assert checks.read_reset((CASES / name).read_text()) == counts


@pytest.mark.parametrize("text, message", [
    ("reset: 164 samples, READY unknown in 0\n", "unknown_outputs 0 times"),
    ("unknown_outputs = 0\n", "wrong_outputs 0 times"),
    ("unknown_outputs = 0\nunknown_outputs = 1\nwrong_outputs = 0\n", "2 times"),
    ("unknown_outputs = x\nwrong_outputs = 0\n", "'x'"),
    ("unknown_outputs = 0\nwrong_outputs = -1\n", "'-1'"),
])
def test_bad_reset_output_fails(text, message):
    with pytest.raises(checks.MeasurementError, match=message):
        checks.read_reset(text)


@pytest.mark.parametrize("name, unknown, passed", [
    ("logic_reset_pass.log", 0, True), ("logic_reset_unknown.log", 1, True), ("logic_reset_wrong.log", 0, False)])
def test_reset_test_turns_a_wrong_ready_into_a_failed_check(monkeypatch, tmp_path, name, unknown, passed):
    logs = {"reset_iverilog": "", "reset_vvp": (CASES / name).read_text()}
    monkeypatch.setattr(bench, "run_logged", lambda argv, folder, log, seconds: logs[log])
    found, (check, check_passed, _) = bench.reset_test(tmp_path, lambda text: None)
    assert found == unknown and check_passed == passed
    assert check.startswith("reset test:")


# Deck

def test_deck_drives_the_schedule():
    text = bench.deck(SCHEDULE, 27, 3.3, VDDD, "wattle_bias.osdi", params.model_card(PARAMETERS, "wattle_model"),
                      "wattle_seq.vvp")
    assert text.startswith("* ")
    assert "N1 VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISNK0" in text
    assert "ISRC3 AWAKE wattle_model" in text
    assert "ALOGIC [CLK RST_N EN AWAKE] [clk_d rst_n_d en_d awake_d] logic_in" in text
    assert "ASEQ [clk_d rst_n_d en_d awake_d] [ready_d] sequencer" in text
    assert 'sim_args=["wattle_seq.vvp"]' in text
    assert "pre_osdi wattle_bias.osdi" in text and "set num_threads=1" in text
    # TRIM1 is high at the asleep code 22 and low at the first code 16, with a 2 ns edge at 2 us
    assert "VTR1 trim_drive1 0 PWL(0 0 2e-06 0 2.002e-06 1.2 1e-05 1.2 1.0002e-05 1.2)" in text


@pytest.mark.parametrize("program", ["/run/typ_3p3V_27C/wattle_seq.vvp", "Wattle_seq.vvp"])
def test_deck_refuses_a_path_that_ngspice_would_change(program):
    with pytest.raises(checks.MeasurementError, match="lower-case name"):
        bench.deck(SCHEDULE, 27, 3.3, VDDD, "wattle_bias.osdi", "", program)

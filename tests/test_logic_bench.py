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
COUNT = 258 * checks.CLOCK_PERIOD_S


def code_at(time):
    return [code for start, code in SCHEDULE.codes() if time >= start][-1]


def awake(time, wakes):
    """Time since the latest wake while awake, else None."""
    since = [time - start for start, end in wakes if start <= time < end]
    return since[0] if since else None


def waves(ready_delay=COUNT, clear_delay=2e-9, late=None, codes=code_at, clock=checks.CLOCK_PERIOD_S):
    """Waveforms of a sequencer and model that behave as designed, unless told otherwise."""
    wakes = [(SCHEDULE.wake, SCHEDULE.sleep), (SCHEDULE.rewake, math.inf)]
    late = dict(late or {})
    times = [index * STEP for index in range(round(SCHEDULE.stop / STEP) + 1)]
    table = {name: [] for name in checks.WAVES}
    table["time"] = times
    for time in times:
        table["v(en)"].append(VDDD if awake(time, wakes) is not None else 0.0)
        on = [start <= time < end for start, end in SCHEDULE.clock_windows()]
        phase = (time % clock) / clock
        table["v(clk)"].append(VDDD if any(on) and 0.25 <= phase < 0.75 else 0.0)

        since = awake(time, wakes)
        high = since is not None and since >= ready_delay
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

def test_sequencer_as_designed_passes():
    results = checks.evaluate(waves(), SCHEDULE, VDDD, PARAMETERS, TEMP)
    assert len(results) == 8
    assert [name for name, passed, _ in results if not passed] == []
    details = dict((name, detail) for name, _, detail in results)
    assert details["count at least 5 us"] == "READY 5.160 us after EN at 50 MHz"


def test_half_count_fails():
    assert failed(waves(ready_delay=COUNT / 2)) == [
        "count at least 5 us", "ready low until the count after a stopped-clock sleep"]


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

def test_reset_count_read():
    assert checks.read_reset((CASES / "logic_reset_pass.log").read_text()) == 0
    assert checks.read_reset((CASES / "logic_reset_unknown.log").read_text()) == 1


@pytest.mark.parametrize("text, message", [
    ("reset: 164 samples, READY unknown in 0\n", "0 times"),
    ("unknown_outputs = 0\nunknown_outputs = 1\n", "2 times"),
    ("unknown_outputs = x\n", "'x'"),
])
def test_bad_reset_output_fails(text, message):
    with pytest.raises(checks.MeasurementError, match=message):
        checks.read_reset(text)


# Deck

def test_deck_drives_the_schedule():
    text = bench.deck(SCHEDULE, 27, 3.3, VDDD, "wattle_bias.osdi", params.model_card(PARAMETERS, "wattle_model"),
                      "wattle_seq.vvp")
    assert text.startswith("* ")
    assert "N1 VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISNK0" in text
    assert 'sim_args=["wattle_seq.vvp"]' in text
    assert "pre_osdi wattle_bias.osdi" in text and "set num_threads=1" in text
    # TRIM1 is high at the asleep code 22 and low at the first code 16, with a 2 ns edge at 2 us
    assert "VTR1 trim_drive1 0 PWL(0 0 2e-06 0 2.002e-06 1.2 1e-05 1.2 1.0002e-05 1.2)" in text


@pytest.mark.parametrize("program", ["/run/typ_3p3V_27C/wattle_seq.vvp", "Wattle_seq.vvp"])
def test_deck_refuses_a_path_that_ngspice_would_change(program):
    with pytest.raises(checks.MeasurementError, match="lower-case name"):
        bench.deck(SCHEDULE, 27, 3.3, VDDD, "wattle_bias.osdi", "", program)

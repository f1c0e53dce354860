# Model record readouts

import pytest

from logic import checks
from model import bursts, records
from model.bench import OUTPUTS
from model.params import MeasurementError

VDDD = 1.2
STEP = 10e-9


def flat(value):
    return {pin: [value] for pin in OUTPUTS}


# worst output against temperature

def test_worst_rows_keep_the_furthest_output_from_five_microamperes():
    currents = {pin: [5.00e-6, 5.00e-6] for pin in OUTPUTS}
    currents["ISNK2"] = [5.10e-6, 4.85e-6]
    currents["ISRC1"] = [4.95e-6, 5.02e-6]
    rows = records.worst_rows([-40, 105], currents, 3.3, 16, "typ_3p3V_27C")
    assert [row["isnk_ua"] for row in rows] == ["5.1000", "4.8500"]
    assert [row["isrc_ua"] for row in rows] == ["4.9500", "5.0200"]
    assert [row["err_pct"] for row in rows] == ["2.0000", "3.0000"]


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_rows_pick_the_worst_in_either_order(low_first):
    currents = flat(5.0e-6)
    first, second = ("ISNK0", "ISNK3") if low_first else ("ISNK3", "ISNK0")
    currents[first] = [4.90e-6]
    currents[second] = [5.05e-6]
    row = records.worst_rows([27], currents, 2.7, 10, "slow_2p7V_m40C")[0]
    assert row["isnk_ua"] == "4.9000"
    assert row["err_pct"] == "2.0000"


def test_worst_rows_name_their_point():
    row = records.worst_rows([-40], flat(5e-6), 3.6, 23, "fast_3p6V_105C")[0]
    assert (row["corner"], row["code"], row["vdd_v"], row["temp_c"]) == ("fast_3p6V_105C", 23, "3.6", "-40")


# burst schedule

def test_schedule_is_fixed_and_on_its_grid():
    first, again = bursts.schedule(), bursts.schedule()
    assert first == again and len(first) == bursts.BURSTS
    for burst in first:
        for time in (burst.wake, burst.sleep, burst.asleep_before):
            assert abs(time / bursts.GRID_S - round(time / bursts.GRID_S)) < 1e-6
        assert bursts.AWAKE_S[0] - bursts.GRID_S <= burst.sleep - burst.wake <= bursts.AWAKE_S[1] + bursts.GRID_S
    assert all(later.wake > earlier.sleep for earlier, later in zip(first, first[1:]))


def test_deck_refuses_a_path_that_ngspice_would_lower_case(tmp_path):
    with pytest.raises(MeasurementError):
        bursts.deck(bursts.schedule(2), 27, 3.3, VDDD, "Model.osdi", ".model x y", "seq.vvp")


# one burst readout

def waveform(settle, ready, clear, wake=1e-6, sleep=8e-6, stop=10e-6, slow_pin="i_isrc2"):
    """A sampled burst: each output steps to 5 uA, slow_pin at settle; READY rises at ready and
    falls clear after EN falls."""
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    table = {"time": times}
    table["v(en)"] = [VDDD if wake <= time < sleep else 0.0 for time in times]
    table["v(ready)"] = [VDDD if wake + ready <= time < sleep + clear else 0.0 for time in times]
    for name in checks.CURRENTS:
        reach = settle if name == slow_pin else settle / 2
        table[name] = [5e-6 if wake + reach <= time < sleep else (1e-6 if wake <= time < sleep else 0.0)
                       for time in times]
    return table


def test_measure_gives_the_known_burst():
    burst = bursts.Burst(1e-6, 8e-6, 1e-6)
    row = bursts.measure(waveform(2e-6, 5.16e-6, 3e-9), [burst], VDDD)[0]
    assert float(row["settled_us"]) == pytest.approx(2.0, abs=0.02)
    assert float(row["ready_us"]) == pytest.approx(5.16, abs=0.02)
    assert float(row["margin_us"]) == pytest.approx(3.16, abs=0.03)
    assert float(row["ready_clear_ns"]) == pytest.approx(3.0, abs=STEP * 1e9)
    assert row["passed"] == "yes"


@pytest.mark.parametrize("slow_pin", ["i_isnk0", "i_isrc3"])
def test_measure_takes_the_slowest_output_wherever_it_is(slow_pin):
    burst = bursts.Burst(1e-6, 8e-6, 1e-6)
    row = bursts.measure(waveform(3e-6, 5.16e-6, 3e-9, slow_pin=slow_pin), [burst], VDDD)[0]
    assert float(row["settled_us"]) == pytest.approx(3.0, abs=0.02)


def test_measure_fails_a_ready_ahead_of_the_outputs():
    burst = bursts.Burst(1e-6, 8e-6, 1e-6)
    row = bursts.measure(waveform(4e-6, 2e-6, 3e-9), [burst], VDDD)[0]
    assert float(row["margin_us"]) < 0
    assert row["passed"] == "no"


def test_measure_fails_a_ready_that_outlives_en():
    burst = bursts.Burst(1e-6, 8e-6, 1e-6)
    row = bursts.measure(waveform(2e-6, 5.16e-6, 1e-6), [burst], VDDD)[0]
    assert row["passed"] == "no"


def test_measure_fails_a_ready_that_never_rises():
    burst = bursts.Burst(1e-6, 8e-6, 1e-6)
    row = bursts.measure(waveform(2e-6, 9e-6, 3e-9), [burst], VDDD)[0]
    assert row["ready_us"] == "none" and row["passed"] == "no"


def test_measure_raises_on_an_output_that_never_settles():
    burst = bursts.Burst(1e-6, 8e-6, 1e-6)
    table = waveform(2e-6, 5.16e-6, 3e-9)
    table["i_isnk1"] = [(5.1e-6 if index % 20 < 10 else 4.9e-6) if burst.wake <= time < burst.sleep else 0.0
                        for index, time in enumerate(table["time"])]
    with pytest.raises(checks.MeasurementError):
        bursts.measure(table, [burst], VDDD)


# waveform files

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(checks.MeasurementError):
        checks.read_table(tmp_path / bursts.WAVE_FILE, ("v(en)", "v(ready)") + checks.CURRENTS)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / bursts.WAVE_FILE
    names = ("v(en)", "v(ready)") + checks.CURRENTS
    path.write_text("time " + " ".join(names) + "\n0 1 2 3\n")
    with pytest.raises(checks.MeasurementError):
        checks.read_table(path, names)

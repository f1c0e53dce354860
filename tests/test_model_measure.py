# Model bench measurement tests

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, params  # noqa: E402

POINTS_LOG = ROOT / "tests/cases/model_transistors.log"
KNEE_SHAPE = math.atanh(params.KNEE_RATIO)
HEADER = """* typ_3p3V_27C temp={temp} vdd={vdd}
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option seed=1 reltol=1e-4 method=gear
.temp {temp}
.param vdd={vdd}
.param vddd=1.2
"""

# design of the stand-in macro
UNIT_OHM, TC1, TC2, LINE = 3.87e3, 170e-6, 0.4e-6, 2e-4
K_SNK, VA_SNK, KNEE_SNK = 1.002, 400.0, 0.40
K_SRC, VA_SRC, KNEE_SRC = 0.997, -900.0, 0.30
TAU_S = 0.3e-6


def reference(temp, vdd):
    dt = temp - 27
    return 1.2 / (62 * UNIT_OHM * (1 + TC1 * dt + TC2 * dt * dt)) * (1 + LINE * (vdd - 3.3))


def cascode(distance, iref, k, va, knee, v_half):
    return iref * k * (1 + (distance - v_half) / va) * math.tanh(KNEE_SHAPE * distance / knee)


def sweep(iref, k, va, knee, v_half, step=params.SWEEP_STEP_V):
    distances = [index * step for index in range(round(params.SWEEP_TOP_V / step) + 1)]
    return distances, [cascode(distance, iref, k, va, knee, v_half) for distance in distances]


def figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


# ladder and line

def test_ladder_fit_gives_back_the_unit_and_tempco():
    currents = {temp: reference(temp, 3.3) for temp in params.TEMPERATURES}
    r_unit, tc1, tc2 = params.ladder_fit(currents)
    assert r_unit == pytest.approx(UNIT_OHM, rel=1e-9)
    assert tc1 == pytest.approx(TC1, rel=1e-6)
    assert tc2 == pytest.approx(TC2, rel=1e-6)


def test_ladder_fit_sees_a_falling_resistance():
    currents = {temp: 1.2 / (62 * UNIT_OHM * (1 - TC1 * (temp - 27))) for temp in params.TEMPERATURES}
    r_unit, tc1, tc2 = params.ladder_fit(currents)
    assert tc1 == pytest.approx(-TC1, rel=1e-3)
    assert abs(tc2) < 1e-9


@pytest.mark.parametrize("currents", [
    {-40: 5e-6, 105: 5e-6},
    {-40: 5e-6, 0: 5e-6, 105: 5e-6},
    {-40: 5e-6, 27: 0.0, 105: 5e-6},
], ids=["two temperatures", "no 27 C", "zero"])
def test_ladder_fit_refuses_a_bad_set(currents):
    with pytest.raises(params.MeasurementError):
        params.ladder_fit(currents)


def test_line_slope_keeps_its_sign():
    base = reference(27, 3.3)
    assert params.line_slope(reference(27, 2.7), reference(27, 3.6), 2.7, 3.6, base) == pytest.approx(LINE, rel=1e-9)
    assert params.line_slope(reference(27, 3.6), reference(27, 2.7), 2.7, 3.6, base) == pytest.approx(-LINE, rel=1e-9)


# mirror, early voltage and knee

@pytest.mark.parametrize("k, va, knee, v_half", [
    (K_SNK, VA_SNK, KNEE_SNK, 1.65), (K_SRC, VA_SRC, KNEE_SRC, 1.35), (1.0, 1000.0, 0.35, 1.8)])
def test_cascode_fit_gives_back_the_design(k, va, knee, v_half):
    iref = 5e-6
    k_fit, va_fit, knee_fit = params.cascode_fit(*sweep(iref, k, va, knee, v_half), iref, v_half)
    print(k_fit, va_fit, knee_fit)
    assert k_fit == pytest.approx(k, rel=1e-6)
    assert va_fit == pytest.approx(va, rel=0.02)
    assert knee_fit == pytest.approx(knee, abs=0.002)


def test_cascode_fit_reads_a_descending_sweep():
    distances, currents = sweep(5e-6, K_SNK, VA_SNK, KNEE_SNK, 1.65)
    forward = params.cascode_fit(distances, currents, 5e-6, 1.65)
    assert params.cascode_fit(distances[::-1], currents[::-1], 5e-6, 1.65) == pytest.approx(forward)


def test_cascode_fit_refuses_a_reversed_sign():
    distances, currents = sweep(5e-6, K_SNK, VA_SNK, KNEE_SNK, 1.65)
    with pytest.raises(params.MeasurementError):
        params.cascode_fit(distances, [-current for current in currents], 5e-6, 1.65)


def test_cascode_fit_refuses_a_sweep_short_of_the_points():
    distances, currents = sweep(5e-6, K_SNK, VA_SNK, KNEE_SNK, 1.65)
    kept = [index for index, distance in enumerate(distances) if distance <= 2.0]
    with pytest.raises(params.MeasurementError):
        params.cascode_fit([distances[index] for index in kept], [currents[index] for index in kept], 5e-6, 1.65)


def test_cascode_fit_refuses_an_output_that_never_falls():
    distances = [0.1 * index for index in range(27)]
    with pytest.raises(params.MeasurementError):
        params.cascode_fit(distances, [5e-6 * (1 + 1e-4 * distance) for distance in distances], 5e-6, 1.65)


# wake

def wake(tau, edge=0.1e-6, stop=6e-6, step=5e-9, final=5e-6):
    times = [index * step for index in range(round(stop / step) + 1)]
    return times, [final * (1 - math.exp(-(time - edge) / tau)) if time > edge else 0.0 for time in times]


def test_settle_time_of_a_first_order_wake():
    times, currents = wake(TAU_S)
    settle = params.settle_time(times, currents, 0.1e-6)
    assert settle == pytest.approx(TAU_S * math.log(100), abs=6e-9)


def test_settle_time_counts_a_late_dip():
    times, currents = wake(TAU_S)
    dipped = [current * 0.97 if 2.0e-6 <= time <= 2.1e-6 else current for time, current in zip(times, currents)]
    assert params.settle_time(times, dipped, 0.1e-6) == pytest.approx(2.0e-6, abs=6e-9)


@pytest.mark.parametrize("case", ["asleep", "unsettled", "short"])
def test_settle_time_refuses_a_wake_that_did_not_happen(case):
    times, currents = wake(TAU_S)
    if case == "asleep":
        currents = [0.0] * len(times)
    elif case == "unsettled":
        times, currents = wake(3e-6)
    else:
        times, currents = times[:5], currents[:5]
    with pytest.raises(params.MeasurementError):
        params.settle_time(times, currents, 0.1e-6)


# logs and tables

def test_points_log_gives_every_output_at_every_point():
    currents = bench.read_points(POINTS_LOG.read_text(), checked=True)
    assert list(currents) == [name for name, _, _ in bench.POINTS]
    assert currents["main"]["ISNK0"] == pytest.approx(4.9928782950e-06, rel=1e-10)
    assert currents["main"]["ISRC3"] == pytest.approx(4.9926744590e-06, rel=1e-10)
    assert all(len(outputs) == 8 for outputs in currents.values())


@pytest.mark.parametrize("spoil", [
    lambda text: "",
    lambda text: re.sub(r"(?m)^main_isnk2 = .*\n", "", text),
    lambda text: text.replace("main_isnk2 = 4.9928782950e-06", "main_isnk2 = 4.99287829#0e-06"),
    lambda text: text.replace("main_isnk2 = 4.9928782950e-06", "main_isnk2 = nan"),
    lambda text: text + "main_isnk2 = 4.9928782950e-06\n",
    lambda text: text.replace("main_isrc1 = 4.9926744590e-06", "main_isrc1 = -4.9926744590e-06"),
    lambda text: text.replace("main_isrc1 = 4.9926744590e-06", "main_isrc1 = 4.9926744590e-03"),
], ids=["empty", "one missing", "garbled", "nan", "printed twice", "reversed sign", "far too high"])
def test_bad_points_log_raises(spoil):
    with pytest.raises(params.MeasurementError):
        bench.read_points(spoil(POINTS_LOG.read_text()), checked=True)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep  current \n 2.6e+00  5.0e-06 \n 2.595e+00  4.9e-06 \n")
    assert params.read_table(path, ["v-sweep", "current"]) == [[2.6, 2.595], [5.0e-06, 4.9e-06]]


@pytest.mark.parametrize("text", [
    None, "", " time current \n 1 2 \n 2 3 \n", " v-sweep current \n 2.6 5e-06 \n",
    " v-sweep current \n 2.6 5e-06 \n 2.5 \n", " v-sweep current \n 2.6 5e-06 \n 2.5 x \n",
    " v-sweep current \n 2.6 5e-06 \n 2.5 nan \n"],
    ids=["missing", "empty", "wrong names", "one row", "short row", "garbled", "nan"])
def test_bad_table_raises(tmp_path, text):
    path = tmp_path / "table.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(params.MeasurementError):
        params.read_table(path, ["v-sweep", "current"])


# worst output

def test_worst_output_in_both_orders():
    transistor = {pin: 5e-6 for pin in bench.OUTPUTS}
    model = dict(transistor, ISNK2=5e-6 * 1.01, ISRC1=5e-6 * 0.995)
    assert bench.worst_output(model, transistor) == ("ISNK2", pytest.approx(1.0, rel=1e-9))
    model = dict(transistor, ISNK2=5e-6 * 1.005, ISRC1=5e-6 * 0.99)
    assert bench.worst_output(model, transistor) == ("ISRC1", pytest.approx(1.0, rel=1e-9))


def test_worst_output_is_relative_to_the_transistors():
    transistor = dict({pin: 5e-6 for pin in bench.OUTPUTS}, ISNK0=2.5e-6)
    model = {pin: 5e-6 for pin in bench.OUTPUTS}
    assert bench.worst_output(model, transistor) == ("ISNK0", pytest.approx(100.0))


def test_worst_output_refuses_unequal_sets():
    with pytest.raises(params.MeasurementError):
        bench.worst_output({"ISNK0": 5e-6}, {"ISNK0": 5e-6, "ISNK1": 5e-6})


# corner header

def test_header_moves_to_another_point():
    moved = params.header_at(HEADER.format(temp=-40, vdd=2.7), 105, 3.6)
    assert params.corner_point(moved) == (105, 3.6)
    assert "cornerMOShv.lib mos_tt" in moved and ".param vddd=1.2" in moved


def test_header_without_its_temperature_raises():
    with pytest.raises(params.MeasurementError):
        params.corner_point(HEADER.format(temp=-40, vdd=2.7).replace(".temp -40\n", ""))


# model card

def test_model_card_names_every_parameter():
    card = params.model_card(params.TYPICAL, "wattle_typ")
    assert card.startswith(f".model wattle_typ {params.MODULE} ")
    assert dict(field.split("=") for field in card.split()[3:]).keys() == params.TYPICAL.keys()


def test_model_card_defaults_match_the_source():
    source = params.SOURCE.read_text()
    defaults = dict(re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", source))
    for name, value in params.TYPICAL.items():
        assert float(defaults[name]) == pytest.approx(value, rel=1e-9), name


def test_model_card_refuses_an_unknown_parameter():
    with pytest.raises(ValueError):
        params.model_card(dict(params.TYPICAL, k_sink=1.0))


# the whole command on a stand-in ngspice

class FakeNgspice:
    """Stands in for subprocess.run: answers each deck as the stand-in macro would."""

    def __init__(self, temp, vdd, model_gains=None, spoil=None):
        self.temp, self.vdd = temp, vdd
        self.model_gains = model_gains or {}
        self.spoil = spoil or {}
        self.runs = []

    def __call__(self, argv, cwd, stdout, stderr, **options):
        assert argv[:2] == ["ngspice", "-b"]
        cwd, name = Path(cwd), Path(argv[2]).stem
        deck = (cwd / argv[2]).read_text()
        self.runs.append(name)
        if name.startswith("vi_"):
            header = Path(re.search(r'(?m)^\.include "(.*)"$', deck)[1]).read_text()
            temp, vdd = params.corner_point(header)
            log = f"ir = {reference(temp, vdd):.10e}\n"
        elif name == "mirror":
            iref = float(re.search(r"(?m)^Iref VBP 0 (\S+)$", deck)[1])
            for table, design in (("mirror_sink.txt", (K_SNK, VA_SNK, KNEE_SNK)),
                                  ("mirror_source.txt", (K_SRC, VA_SRC, KNEE_SRC))):
                distances, currents = sweep(iref, *design, self.vdd / 2)
                rows = [" v-sweep current"] + [f" {d:.10e} {c:.10e}" for d, c in zip(distances, currents)]
                (cwd / table).write_text("\n".join(rows) + "\n")
            log = "No. of Data Rows : 521\n"
        elif name == "wake":
            times, currents = wake(TAU_S)
            rows = [" time sink source"] + [f" {t:.10e} {c:.10e} {c:.10e}" for t, c in zip(times, currents)]
            (cwd / "wake.txt").write_text("\n".join(rows) + "\n")
            log = "No. of Data Rows : 1201\n"
        else:
            gains = self.model_gains if name == "model" else {}
            iref = reference(self.temp, self.vdd)
            lines = []
            for point, supply, distance in bench.POINTS:
                for pin in bench.OUTPUTS:
                    design = (K_SNK, VA_SNK, KNEE_SNK) if pin.startswith("ISNK") else (K_SRC, VA_SRC, KNEE_SRC)
                    value = cascode(distance, iref, *design, self.vdd / 2) * gains.get(pin, 1.0)
                    lines.append(f"{point}_{pin.lower()} = {value:.10e}")
            log = "\n".join(lines) + "\n"
        stdout.write(self.spoil.get(name, lambda text: text)(log))
        return subprocess.CompletedProcess(argv, 0)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A signoff run folder at 3.3 V and 27 C, its environment, and no compiler."""
    pdk = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    pdk.mkdir(parents=True)
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        (pdk / name).write_bytes(b"")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.format(temp=27, vdd=3.3))
    (folder / "cells.spice").write_text("* leaf cells\n")
    monkeypatch.setattr(params, "compile_model", lambda target: Path(target) / "wattle_bias.osdi")
    environ = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
               "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "typ_3p3V_27C", "PDK_ROOT": str(tmp_path / "pdk")}
    return folder, environ


def test_command_gives_back_the_stand_in_design(run_folder, capsys):
    folder, environ = run_folder
    assert bench.main(environ=environ, runner=FakeNgspice(27, 3.3, {"ISNK2": 1.004, "ISRC1": 0.998})) == 0
    out = capsys.readouterr().out
    print(out)
    found = figures(out)
    assert float(found["err_pct"]) == pytest.approx(0.4, abs=1e-4)
    assert "# worst output ISNK2" in out.splitlines()
    assert float(found["ir_ua"]) == pytest.approx(reference(27, 3.3) * 1e6, rel=1e-5)
    assert float(found["r_unit_kohm"]) == pytest.approx(UNIT_OHM / 1e3, rel=1e-5)
    assert float(found["tc1_ppm_per_k"]) == pytest.approx(TC1 * 1e6, rel=1e-4)
    assert float(found["k_snk"]) == pytest.approx(K_SNK, rel=1e-5)
    assert float(found["k_src"]) == pytest.approx(K_SRC, rel=1e-5)
    assert float(found["va_snk_v"]) == pytest.approx(VA_SNK, rel=0.02)
    assert float(found["va_src_v"]) == pytest.approx(VA_SRC, rel=0.02)
    assert float(found["knee_snk_v"]) == pytest.approx(KNEE_SNK, abs=0.002)
    assert float(found["line_pct_per_v"]) == pytest.approx(LINE * 100, rel=1e-3)
    assert float(found["tau_wake_us"]) == pytest.approx(TAU_S * 1e6, rel=0.01)


def test_command_names_the_other_worst_output(run_folder, capsys):
    folder, environ = run_folder
    assert bench.main(environ=environ, runner=FakeNgspice(27, 3.3, {"ISNK2": 1.002, "ISRC1": 0.995})) == 0
    out = capsys.readouterr().out
    assert float(figures(out)["err_pct"]) == pytest.approx(0.5, abs=1e-4)
    assert "# worst output ISRC1" in out.splitlines()


@pytest.mark.parametrize("name, spoil", [
    ("transistors", lambda text: ""),
    ("transistors", lambda text: text.replace("main_isnk1 = ", "main_isnk1 = 4.99x")),
    ("model", lambda text: re.sub(r"(?m)^main_isrc3 = .*\n", "", text)),
    ("vi_27C_3p3V", lambda text: "ir = garbled\n"),
    ("mirror", lambda text: "Error: no such vector vk0#branch\n"),
    ("wake", lambda text: text + "doAnalyses: TRAN:  Timestep too small\n"),
], ids=["missing transistor log", "garbled transistor log", "model value missing", "garbled reference",
        "error in the mirror run", "wake stopped"])
def test_command_fails_on_a_bad_simulation(run_folder, capsys, name, spoil):
    folder, environ = run_folder
    assert bench.main(environ=environ, runner=FakeNgspice(27, 3.3, spoil={name: spoil})) != 0
    captured = capsys.readouterr()
    assert "err_pct" not in captured.out
    assert "failed" in captured.err


def test_command_fails_without_ngspice(run_folder, capsys):
    folder, environ = run_folder

    def absent(argv, **options):
        raise FileNotFoundError(argv[0])

    assert bench.main(environ=environ, runner=absent) != 0
    assert "err_pct" not in capsys.readouterr().out


def test_compile_fails_without_openvaf(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(params.MeasurementError):
        params.compile_model(tmp_path)

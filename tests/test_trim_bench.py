# Trim bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim import bench, search  # noqa: E402

STANDIN = ROOT / "tests/cases/trim_standin.sp"
UNIT_OHM = 3.87e3
GAINS = (1.0, 1.004, 0.997, 1.002, 0.995, 1.001, 0.998, 1.012)
HEADER = """* typ_3p3V_27C temp={temp} vdd={vdd}
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.option seed=1 reltol=1e-4 method=gear
.temp {temp}
.param vdd={vdd}
.param vddd=1.08
"""


def ladder_currents(factor=1.0, drift=0.0):
    """Eight outputs of an ideal V-to-I stage, with a temperature and supply drift."""
    def currents(code, temp, vdd):
        base = 1.2 / (factor * (46 + code) * UNIT_OHM) * (1 + drift * (temp - 27) + drift * (vdd - 3.3))
        return [base * gain for gain in GAINS]
    return currents


def log_text(values):
    lines = ["", "Circuit: * wattle-bias trim", "", "No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in zip(bench.OUTPUTS, values)]
    return "\n".join(lines) + "\n"


class FakeNgspice:
    """Stands in for subprocess.run: reads the deck it is given and writes a log."""

    def __init__(self, currents, spoil=None, returncode=0):
        self.currents = currents
        self.spoil = spoil or (lambda text, run: text)
        self.returncode = returncode
        self.runs = []

    def __call__(self, argv, cwd, stdout, stderr, **options):
        assert argv[:2] == ["ngspice", "-b"]
        assert (Path(cwd) / ".spiceinit").is_file()
        deck = (Path(cwd) / argv[2]).read_text()
        code = sum(1 << bit for bit in range(search.BITS)
                   if re.search(rf"(?m)^Vtrim{bit} trim{bit}_drive 0 {{vddd}}$", deck))
        header = Path(re.search(r'(?m)^\.include "(.*)"$', deck)[1]).read_text()
        temp = float(re.search(r"(?m)^\.temp (\S+)$", header)[1])
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)$", header)[1])
        self.runs.append((argv[2], code, temp, vdd))
        stdout.write(self.spoil(log_text(self.currents(code, temp, vdd)), len(self.runs)))
        return subprocess.CompletedProcess(argv, self.returncode)


@pytest.fixture
def pdk(tmp_path):
    folder = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    folder.mkdir(parents=True)
    for name in bench.OSDI:
        (folder / name).write_bytes(b"")
    return tmp_path / "pdk"


@pytest.fixture
def run_folder(tmp_path, pdk):
    """A signoff run folder at 2.7 V and -40 C, and its environment."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.format(temp=-40, vdd=2.7))
    (folder / "cells.spice").write_text("* leaf cells\n")
    environ = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
               "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "slow_2p7V_m40C", "SIGNOFF_PROCESS": "ss",
               "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "2.7", "SIGNOFF_VDDD": "1.08", "PDK_ROOT": str(pdk)}
    return folder, environ


def figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


# header for the search

def test_header_moves_to_the_tester_point():
    moved = bench.header_at(HEADER.format(temp=-40, vdd=2.7), 27, 3.3)
    print(moved)
    assert re.findall(r"(?m)^\.temp .*$", moved) == [".temp 27"]
    assert re.findall(r"(?m)^\.param vdd=.*$", moved) == [".param vdd=3.3"]
    assert ".param vddd=1.08" in moved.splitlines()
    assert "cornerRES.lib res_wcs" in moved
    assert "cornerMOShv.lib mos_tt" in moved


@pytest.mark.parametrize("drop", [r"\.temp", r"\.param vdd="])
def test_header_without_a_line_to_move_raises(drop):
    text = re.sub(rf"(?m)^{drop}.*\n", "", HEADER.format(temp=-40, vdd=2.7))
    with pytest.raises(bench.MeasurementError):
        bench.header_at(text, 27, 3.3)


def test_header_with_two_temperatures_raises():
    with pytest.raises(bench.MeasurementError):
        bench.header_at(HEADER.format(temp=-40, vdd=2.7) + ".temp 105\n", 27, 3.3)


# deck on the stand-in

def standin_ports():
    line = re.search(r"(?m)^\.subckt (\S+) (.*)$", STANDIN.read_text())
    return line[1], line[2].split()


def test_deck_matches_the_standin_ports():
    name, ports = standin_ports()
    text = bench.deck("test", "/run/header.spice", "/run/cells.spice", [STANDIN], 16)
    instance = re.findall(r"(?m)^X1 (.*)$", text)
    assert len(instance) == 1
    assert instance[0].split() == ports + [name]
    assert name == bench.TOP_CELL


def test_deck_includes_the_header_netlist_and_top_in_order():
    text = bench.deck("test", "/run/header.spice", "/run/cells.spice", ["/p/core.sp", "/p/top.sp"], 0)
    assert text.startswith("* test\n")
    assert re.findall(r'(?m)^\.include "(.*)"$', text) == ["/run/header.spice", "/run/cells.spice", "/p/core.sp",
                                                            "/p/top.sp"]
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("code", [0, 1, 6, 16, 22, 31])
def test_deck_sets_the_trim_pins_lsb_first(code):
    text = bench.deck("test", "h", "n", [STANDIN], code)
    for bit in range(5):
        level = "{vddd}" if code >> bit & 1 else "0"
        assert f"Vtrim{bit} trim{bit}_drive 0 {level}" in text.splitlines()
        assert f"Rtrim{bit} trim{bit}_drive TRIM{bit} 1k" in text.splitlines()


def test_deck_holds_the_bench_conditions():
    lines = bench.deck("test", "h", "n", [STANDIN], 22).splitlines()
    for line in ["Vvdd VDD 0 {vdd}", "Vvddd VDDD 0 {vddd}", "Vvref vref_drive 0 1.2", "Rvref vref_drive VREF 20k",
                 "Cvref VREF 0 1p", "Ven en_drive 0 {vddd}", "Ren en_drive EN 1k"]:
        assert line in lines
    for pin in ("ISNK0", "ISNK1", "ISNK2", "ISNK3", "ISRC0", "ISRC1", "ISRC2", "ISRC3"):
        assert f"V{pin.lower()} {pin} 0 {{vdd/2}}" in lines


def test_deck_reads_every_output_as_a_positive_current():
    lines = bench.deck("test", "h", "n", [STANDIN], 22).splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control[:2] == [".control", "set num_threads=1"]
    assert "op" in control
    for index in range(4):
        assert f"let isnk{index} = -i(visnk{index})" in control
        assert f"let isrc{index} = i(visrc{index})" in control
    assert f"print {' '.join(bench.OUTPUTS)}" in control


@pytest.mark.parametrize("code", [-1, 32])
def test_deck_refuses_a_code_outside_the_range(code):
    with pytest.raises(ValueError):
        bench.deck("test", "h", "n", [STANDIN], code)


def test_spiceinit_loads_the_kit_models_from_pdk_root(pdk):
    text = bench.spiceinit(pdk)
    folder = pdk / "ihp-sg13g2/libs.tech/ngspice/osdi"
    assert text.splitlines() == ["set num_threads=1"] + [f"osdi {folder / name}" for name in
                                                          ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                           "mosvar.osdi")]
    assert "/opt/pdk" not in text


def test_spiceinit_without_models_raises(tmp_path):
    with pytest.raises(bench.MeasurementError):
        bench.spiceinit(tmp_path)


# reading the log

def test_log_gives_eight_currents():
    values = [5.0e-6 * gain for gain in GAINS]
    currents = bench.read_currents(log_text(values))
    assert list(currents) == list(bench.OUTPUTS)
    assert list(currents.values()) == values


@pytest.mark.parametrize("text", [
    "",
    "Circuit: * wattle-bias trim\n",
    log_text([5e-6] * 7),
    log_text(["nan"] + [5e-6] * 7),
    log_text([5e-6] * 3 + ["inf"] + [5e-6] * 4),
    log_text(["5.0e-06V"] + [5e-6] * 7),
    log_text([""] + [5e-6] * 7),
    log_text([5e-6] * 7 + ["4.9e-06 5.1e-06"]),
    log_text([-5e-6] + [5e-6] * 7),
    log_text([5e-6] * 4 + [0.0] + [5e-6] * 3),
    log_text([5e-6] * 7 + [50e-6]),
    log_text([5e-6] * 8) + "isnk2 = 5.1e-06\n",
    "Error: no such vector visnk0#branch\n" + log_text([5e-6] * 8),
    log_text([5e-6] * 8) + "doAnalyses: TRAN:  Timestep too small\n",
    log_text([5e-6] * 8) + "op simulation(s) aborted\n",
], ids=["empty", "no values", "one missing", "nan", "inf", "unit suffix", "blank value", "two numbers",
        "reversed sign", "zero", "far too high", "printed twice", "error line", "timestep", "aborted"])
def test_bad_log_raises(text):
    with pytest.raises(bench.MeasurementError):
        bench.read_currents(text)


def test_plausible_range_edges_pass():
    currents = bench.read_currents(log_text([1e-6, 20e-6] + [5e-6] * 6))
    assert currents["isnk0"] == 1e-6 and currents["isnk1"] == 20e-6


# the whole command

def test_command_prints_the_code_and_worst_error(run_folder, capsys):
    folder, environ = run_folder
    fake = FakeNgspice(ladder_currents(1.1, drift=0.001))
    assert bench.main(["--include", str(STANDIN)], environ, fake) == 0
    out = capsys.readouterr().out
    print(out)

    # wcs resistors need a low code
    expected_code = 10
    base = 1.2 / (1.1 * (46 + expected_code) * UNIT_OHM) * (1 + 0.001 * (-40 - 27) + 0.001 * (2.7 - 3.3))
    expected = max(100 * abs(base * gain / 5e-6 - 1) for gain in GAINS)
    assert figures(out) == {"err_pct": f"{expected:.4f}", "code": str(expected_code)}
    assert out.splitlines() == [f"err_pct = {expected:.4f}", f"code = {expected_code}"]


def test_command_searches_at_the_tester_point_and_judges_at_the_row(run_folder, capsys):
    folder, environ = run_folder
    fake = FakeNgspice(ladder_currents(0.9))
    assert bench.main(["--include", str(STANDIN)], environ, fake) == 0
    assert figures(capsys.readouterr().out)["code"] == "23"

    searched, final = fake.runs[:-1], fake.runs[-1]
    assert searched[0][1] == search.MID_CODE
    assert all((temp, vdd) == (27, 3.3) for _, _, temp, vdd in searched)
    assert final[1:] == (23, -40, 2.7)
    assert len(searched) <= search.BITS + 2


def test_command_at_the_range_end_still_prints_the_error(run_folder, capsys):
    folder, environ = run_folder
    assert bench.main(["--include", str(STANDIN)], environ, FakeNgspice(ladder_currents(0.7))) == 0
    found = figures(capsys.readouterr().out)
    base = 1.2 / (0.7 * 77 * UNIT_OHM)
    assert found["code"] == "31"
    assert float(found["err_pct"]) == pytest.approx(max(100 * abs(base * gain / 5e-6 - 1) for gain in GAINS), abs=1e-4)


def test_command_works_only_in_its_folder(run_folder, tmp_path, capsys):
    folder, environ = run_folder
    before = {path for path in tmp_path.rglob("*") if folder not in path.parents}
    assert bench.main(["--include", str(STANDIN)], environ, FakeNgspice(ladder_currents())) == 0
    assert {path for path in tmp_path.rglob("*") if folder not in path.parents} == before
    assert (folder / "search_header.spice").is_file()
    assert sorted(path.name for path in folder.glob("final_*.sp")) == ["final_code16.sp"]


def test_command_records_the_trim(run_folder, tmp_path, capsys):
    folder, environ = run_folder
    record = tmp_path / "build/trim/record.txt"
    environ["TRIM_RECORD"] = str(record)
    currents = ladder_currents(1.1)
    assert bench.main(["--include", str(STANDIN)], environ, FakeNgspice(currents)) == 0
    environ["SIGNOFF_CORNER"] = "fast_3p6V_105C"
    assert bench.main(["--include", str(STANDIN)], environ, FakeNgspice(ladder_currents(0.9))) == 0

    lines = record.read_text().splitlines()
    print("\n".join(lines))
    before, after = currents(16, 27, 3.3)[0], currents(10, 27, 3.3)[0]
    assert lines[0] == (f"corner=slow_2p7V_m40C code=10 isnk0_before_ua={before * 1e6:.4f} "
                        f"isnk0_after_ua={after * 1e6:.4f}")
    assert lines[1].startswith("corner=fast_3p6V_105C code=23 ")
    assert len(lines) == 2


def test_command_notes_the_transient_fallback(run_folder, capsys):
    folder, environ = run_folder
    fallback = "Transient op started\nTransient op finished successfully\n"
    fake = FakeNgspice(ladder_currents(), lambda log, run: fallback + log if run == 2 else log)
    assert bench.main(["--include", str(STANDIN)], environ, fake) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["code"] == "16"
    assert "search_code24 converged only through the transient fallback" in captured.err


def spoil_run(number, text):
    return lambda log, run: text if run == number else log


@pytest.mark.parametrize("spoil", [
    spoil_run(1, ""),
    spoil_run(3, log_text(["nan"] + [5e-6] * 7)),
    spoil_run(2, log_text(["garbled"] + [5e-6] * 7)),
    spoil_run(4, log_text([5e-6] * 6)),
    spoil_run(6, ""),
    spoil_run(6, log_text([5e-6] * 7 + ["-nan"])),
    spoil_run(6, "Error: no such vector visrc3#branch\n"),
], ids=["empty first", "nan in search", "garbled in search", "missing in search", "empty final", "nan final",
        "error final"])
def test_command_fails_on_a_bad_measurement(run_folder, capsys, spoil):
    folder, environ = run_folder
    fake = FakeNgspice(ladder_currents(), spoil)
    assert bench.main(["--include", str(STANDIN)], environ, fake) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "failed" in captured.err


def test_command_fails_when_ngspice_exits_non_zero(run_folder, capsys):
    folder, environ = run_folder
    environ["TRIM_RECORD"] = str(folder / "record.txt")
    assert bench.main(["--include", str(STANDIN)], environ, FakeNgspice(ladder_currents(), returncode=1)) != 0
    assert capsys.readouterr().out == ""
    assert not (folder / "record.txt").exists()


def test_command_fails_without_ngspice(run_folder, capsys):
    folder, environ = run_folder

    def absent(argv, **options):
        raise FileNotFoundError(argv[0])

    assert bench.main(["--include", str(STANDIN)], environ, absent) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"])
def test_command_fails_without_its_environment(run_folder, capsys, name):
    folder, environ = run_folder
    del environ[name]
    assert bench.main(["--include", str(STANDIN)], environ, FakeNgspice(ladder_currents())) != 0
    assert capsys.readouterr().out == ""


def test_command_fails_without_the_top_cell(run_folder, capsys):
    folder, environ = run_folder
    assert bench.main(["--include", str(folder / "absent.sp")], environ, FakeNgspice(ladder_currents())) != 0
    assert capsys.readouterr().out == ""


# the command as signoff starts it

def fake_ngspice_program(folder, body):
    program = folder / "bin/ngspice"
    program.parent.mkdir()
    program.write_text(f"#!{sys.executable}\n{body}")
    program.chmod(0o755)
    return program.parent


def run_module(environ, path):
    environ = dict(os.environ, **environ, PATH=f"{path}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, "-B", "-m", "trim", "--include", str(STANDIN)], cwd=ROOT, env=environ,
                          capture_output=True, text=True, timeout=60)


def test_module_exits_non_zero_when_ngspice_fails(run_folder, tmp_path):
    folder, environ = run_folder
    path = fake_ngspice_program(tmp_path, "import sys\nprint('Error: Could not find include file')\nsys.exit(1)\n")
    done = run_module(environ, path)
    print(done.stderr)
    assert done.returncode != 0
    assert done.stdout == ""


def test_module_prints_figures_from_a_working_ngspice(run_folder, tmp_path):
    folder, environ = run_folder
    path = fake_ngspice_program(tmp_path, "for name in ('isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3').split():\n"
                                          "    print(name, '=', '5.1e-06')\n")
    done = run_module(environ, path)
    print(done.stderr)
    assert done.returncode == 0
    assert figures(done.stdout) == {"err_pct": "2.0000", "code": "31"}

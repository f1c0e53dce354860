# Margin bench tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from margin import bench  # noqa: E402
from trim.bench import OSDI  # noqa: E402

DIST = ROOT / "tests/cases/margin_dist.spice"
NMOS, PMOS = bench.SIDES
HEADER = """* slow_2p7V_m40C
.option seed=1 reltol=1e-4 method=gear
.temp -40
.param vdd=2.7
.param vddd=1.08
"""

# Operating point of the stand-in: (vds, vdss) in volts by role
UPPER = (0.40, 0.28)
LOWER = (0.10, 0.36)
REFERENCE = (0.52, 0.14)


def devices():
    return bench.block_devices(DIST.read_text())


def names(fingers):
    return sorted(device.name for device in fingers)


def replaced(old, new):
    text = DIST.read_text()
    assert old in text
    return text.replace(old, new)


# finding the devices by their nets

def test_every_mos_device_of_dist_is_read():
    found = devices()
    assert len(found) == 70
    assert found[30] == bench.Device("x30", "pmos", "PS0", "VBPC", "ISRC0")


def test_sink_stack_is_found_with_drain_and_source_either_way():
    stack = bench.find_stack(devices(), NMOS, "ISNK0")
    assert names(stack.cascode) == ["x0", "x1"]
    assert names(stack.upper) == ["x2", "x3"]
    assert names(stack.lower) == ["x4", "x5"]


def test_source_stack_is_found_on_the_filtered_line():
    stack = bench.find_stack(devices(), PMOS, "ISRC0")
    assert names(stack.cascode) == ["x30", "x31"]
    assert names(stack.upper) == ["x32", "x33"]
    assert names(stack.lower) == ["x34", "x35"]


@pytest.mark.parametrize("output, upper", [("ISNK1", ["x8", "x9"]), ("ISNK2", ["x14", "x15"]),
                                           ("ISNK3", ["x20", "x21"])])
def test_each_sink_keeps_to_its_own_stack(output, upper):
    assert names(bench.find_stack(devices(), NMOS, output).upper) == upper


def test_reference_cascodes_are_found():
    assert names(bench.find_reference(devices(), NMOS)) == ["x24", "x25"]
    assert names(bench.find_reference(devices(), PMOS)) == ["x54", "x55"]


def test_a_single_mirror_device_is_refused():
    text = replaced("X2 ns0m VBN ns0 VSS", "X2 VSS VBN ns0 VSS").replace("X3 ns0 VBN ns0m VSS", "X3 ns0 VBN VSS VSS")
    with pytest.raises(bench.MeasurementError, match="single device"):
        bench.find_stack(bench.block_devices(text), NMOS, "ISNK0")


def test_an_output_without_its_cascode_is_refused():
    text = replaced("X0 ns0 VBNC ISNK0", "X0 ns0 VBN ISNK0").replace("X1 ISNK0 VBNC ns0", "X1 ISNK0 VBN ns0")
    with pytest.raises(bench.MeasurementError, match="reaches ISNK0"):
        bench.find_stack(bench.block_devices(text), NMOS, "ISNK0")


def test_cascode_fingers_on_two_nets_are_refused():
    with pytest.raises(bench.MeasurementError, match="2 nets"):
        bench.find_stack(bench.block_devices(replaced("X1 ISNK0 VBNC ns0 ", "X1 ISNK0 VBNC ns9 ")), NMOS, "ISNK0")


def test_halves_on_two_gate_lines_are_refused():
    with pytest.raises(bench.MeasurementError, match="different gate lines"):
        bench.find_stack(bench.block_devices(replaced("X34 VDD VBPF ps0m", "X34 VDD VBP ps0m")), PMOS, "ISRC0")


def test_missing_lower_half_is_refused():
    text = replaced("X4 VSS VBN ns0m VSS", "X4 VSS VSS VSS VSS").replace("X5 ns0m VBN VSS VSS", "X5 VSS VSS VSS VSS")
    with pytest.raises(bench.MeasurementError, match="joins NS0M"):
        bench.find_stack(bench.block_devices(text), NMOS, "ISNK0")


def test_missing_reference_cascode_is_refused():
    text = replaced("X54 VBP VBPC pr", "X54 VBP VBP pr").replace("X55 pr VBPC VBP", "X55 pr VBP VBP")
    with pytest.raises(bench.MeasurementError, match="reaches VBP"):
        bench.find_reference(bench.block_devices(text), PMOS)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit dist"),
    (".subckt dist A B\nR1 A B 1k\n.ends dist\n", "no sg13_hv MOS"),
    (".subckt dist A B\nX1 A B A A sg13_hv_nmos w=1u l=1u\n", "no .ends"),
    (DIST.read_text() * 2, "twice"),
], ids=["no block", "no device", "no end", "twice"])
def test_unreadable_netlist_is_refused(text, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.block_devices(text)


def test_path_to_dist_comes_from_the_top_files():
    core, top = (ROOT / path for path in bench.TOP_FILES)
    assert bench.block_path(core.read_text(), top.read_text()) == "x1.xcore.xdist"


def test_path_without_one_instance_is_refused():
    with pytest.raises(bench.MeasurementError, match="0 instances of dist"):
        bench.block_path("* empty\n", "XCORE A B wattle_core\n")


# the deck and its log

def probed():
    found = devices()
    stacks = [bench.find_stack(found, side, output) for side in bench.SIDES for output in side.outputs]
    fingers = [device for stack in stacks for device in stack.upper + stack.lower]
    return stacks, fingers + [device for side in bench.SIDES for device in bench.find_reference(found, side)]


def test_deck_probes_every_finger_of_its_model():
    _, fingers = probed()
    text = bench.deck("test", "/run/header.spice", "/run/cells.spice", ["/p/core.sp", "/p/top.sp"],
                      "x1.xcore.xdist", fingers, 16)
    assert re.findall(r'(?m)^\.include "(.*)"$', text) == ["/run/header.spice", "/run/cells.spice", "/p/core.sp",
                                                            "/p/top.sp"]
    assert "let d0_vds = @n.x1.xcore.xdist.x2.nsg13_hv_nmos[vds]" in text.splitlines()
    assert f"let d{len(fingers) - 1}_vdss = @n.x1.xcore.xdist.x55.nsg13_hv_pmos[vdss]" in text.splitlines()
    assert len(re.findall(r"(?m)^print d\d+_vds d\d+_vdss$", text)) == len(fingers)


def test_deck_holds_the_outputs_at_half_supply():
    lines = bench.deck("test", "h", "n", [], "x1.xcore.xdist", [], 16).splitlines()
    for pin in ("ISNK0", "ISNK3", "ISRC0", "ISRC3"):
        assert f"V{pin.lower()} {pin} 0 {{vdd/2}}" in lines
    assert [line for line in lines if line.startswith("X1 ")][0].endswith(" wattle_bias")
    assert "op" in lines and "set num_threads=1" in lines


def role(device, stacks, code=16):
    for stack in stacks:
        if device in stack.upper:
            # the margin grows by 2 mV a code below 16, as the reference current does
            return (UPPER[0] + 0.002 * (16 - code), UPPER[1])
        if device in stack.lower:
            return LOWER
    return REFERENCE


def log_text(fingers, stacks, currents=None, spoil=None, code=16):
    lines = ["Circuit: * wattle-bias set margin", "No. of Data Rows : 1"]
    for pin, value in zip(bench.SINKS + bench.SOURCES, currents or [5e-6] * 8):
        lines.append(f"i_{pin.lower()} = {value}")
    for index, device in enumerate(fingers):
        vds, vdss = role(device, stacks, code)
        lines += [f"d{index}_vds = {vds}", f"d{index}_vdss = {vdss}"]
    text = "\n".join(lines) + "\n"
    return spoil(text) if spoil else text


def test_log_gives_each_fingers_operating_point():
    stacks, fingers = probed()
    found = bench.read_devices(log_text(fingers, stacks), fingers)
    assert found[stacks[0].upper[0]] == UPPER
    assert found[fingers[-1]] == REFERENCE


@pytest.mark.parametrize("currents", [[5e-6] * 7 + [0.5e-6], [-5e-6] + [5e-6] * 7, [5e-6] * 3 + [30e-6] + [5e-6] * 4],
                         ids=["dead output", "reversed", "far too high"])
def test_log_with_a_wrong_output_current_is_refused(currents):
    stacks, fingers = probed()
    with pytest.raises(bench.MeasurementError, match="carries"):
        bench.read_devices(log_text(fingers, stacks, currents), fingers)


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("d3_vdss = 0.36", "d3_vdss = 0"),
    lambda text: text.replace("d3_vdss = 0.36\n", ""),
    lambda text: text + "d3_vds = 0.1\n",
    lambda text: text.replace("d3_vds = 0.1", "d3_vds = nan"),
], ids=["no saturation voltage", "missing", "printed twice", "nan"])
def test_log_with_a_bad_probe_is_refused(spoil):
    stacks, fingers = probed()
    with pytest.raises(bench.MeasurementError):
        bench.read_devices(log_text(fingers, stacks, spoil=spoil), fingers)


# the margins

def test_stack_margin_is_the_upper_half_above_its_own_saturation():
    stacks, fingers = probed()
    operating = bench.read_devices(log_text(fingers, stacks), fingers)
    vds1, vdsat1, margin = bench.stack_margin(stacks[0], operating)
    assert vds1 == pytest.approx(0.50)
    assert vdsat1 == pytest.approx(0.38)
    assert margin == pytest.approx(0.12)
    assert margin == pytest.approx(vds1 - vdsat1)


def test_saturation_of_a_reference_averages_its_fingers():
    device_a, device_b = bench.find_reference(devices(), NMOS)
    operating = {device_a: (0.50, 0.14), device_b: (0.54, 0.14)}
    assert bench.saturation((device_a, device_b), operating) == pytest.approx(0.38)


# the whole command

def deck_code(deck):
    return sum(1 << bit for bit in range(5) if re.search(rf"(?m)^Vtrim{bit} trim{bit}_drive 0 {{vddd}}$", deck))


class FakeNgspice:
    """Stands in for subprocess.run: answers the trim search and every probe of the margin decks.

    The search lands on code 10, where ISNK0 is 5 uA, so that the production code differs from the mid code.
    """

    def __init__(self, returncode=0, spoil=None, production=10):
        self.returncode = returncode
        self.spoil = spoil
        self.production = production
        self.decks = []

    def __call__(self, argv, cwd, stdout, stderr, **options):
        assert argv[:2] == ["ngspice", "-b"]
        assert (Path(cwd) / ".spiceinit").is_file()
        deck = (Path(cwd) / argv[2]).read_text()
        code = deck_code(deck)
        if "@n." not in deck:
            current = 5e-6 * (46 + self.production) / (46 + code)
            lines = [f"{pin.lower()} = {current}" for pin in bench.SINKS + bench.SOURCES]
            stdout.write("\n".join(lines) + "\n")
            return subprocess.CompletedProcess(argv, self.returncode)
        self.decks.append((code, deck))
        stacks, fingers = probed()
        by_name = {device.name: device for device in fingers}
        probes = re.findall(r"(?m)^let d(\d+)_vds = @n\.x1\.xcore\.xdist\.(\w+)\.", deck)
        order = [by_name[name] for _, name in sorted(probes, key=lambda item: int(item[0]))]
        stdout.write(log_text(order, stacks, spoil=self.spoil, code=code))
        return subprocess.CompletedProcess(argv, self.returncode)


@pytest.fixture
def run_folder(tmp_path):
    pdk = tmp_path / "pdk"
    osdi = pdk / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in OSDI:
        (osdi / name).write_bytes(b"")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(DIST.read_text())
    environ = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
               "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "slow_2p7V_m40C", "PDK_ROOT": str(pdk)}
    return folder, environ


def test_command_prints_every_output_and_both_references(run_folder, capsys):
    folder, environ = run_folder
    fake = FakeNgspice()
    assert bench.main(environ, fake) == 0
    captured = capsys.readouterr()
    printed = re.findall(r"(?m)^(\w+) = (\S+)$", captured.out)
    assert printed.count(("snk_margin_mv", "132.00")) == 4
    assert printed.count(("src_margin_mv", "132.00")) == 4
    assert printed.count(("snk_vdsat_mv", "380.00")) == 4
    assert ("xmn2r_sat_mv", "380.00") in printed and ("xmp2r_sat_mv", "380.00") in printed
    assert len(printed) == 1 + 3 * 18
    assert "code 10: ISNK0 V_DS1 512.0 mV, V_Dsat1 380.0 mV, margin 132.0 mV" in captured.err


def test_rows_read_the_production_code_and_both_range_ends_are_printed(run_folder, capsys):
    folder, environ = run_folder
    fake = FakeNgspice()
    assert bench.main(environ, fake) == 0
    printed = re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)
    assert ("code", "10") in printed
    assert printed.count(("snk_margin_code0_mv", "152.00")) == 4
    assert printed.count(("src_margin_code31_mv", "90.00")) == 4
    assert ("xmp2r_sat_code0_mv", "380.00") in printed
    assert [code for code, _ in fake.decks] == [10, 0, 31]


def test_production_code_at_a_range_end_is_simulated_once(run_folder, capsys):
    folder, environ = run_folder
    fake = FakeNgspice(production=31)
    assert bench.main(environ, fake) == 0
    printed = re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)
    assert ("code", "31") in printed
    assert printed.count(("snk_margin_mv", "90.00")) == 4
    assert printed.count(("snk_margin_code31_mv", "90.00")) == 4
    assert [code for code, _ in fake.decks] == [31, 0]


def test_command_fails_when_ngspice_fails(run_folder, capsys):
    folder, environ = run_folder
    assert bench.main(environ, FakeNgspice(returncode=1)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "failed" in captured.err


def test_command_fails_on_an_error_line(run_folder, capsys):
    folder, environ = run_folder
    fake = FakeNgspice(spoil=lambda text: text + "Error: no such vector d0_vds\n")
    assert bench.main(environ, fake) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_on_a_netlist_without_the_stacks(run_folder, capsys):
    folder, environ = run_folder
    (folder / "cells.spice").write_text("* leaf cells without dist\n")
    assert bench.main(environ, FakeNgspice()) == 1
    assert "no subcircuit dist" in capsys.readouterr().err


def test_command_without_its_inputs_fails(run_folder, capsys):
    folder, environ = run_folder
    del environ["SIGNOFF_HEADER"]
    assert bench.main(environ, FakeNgspice()) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err

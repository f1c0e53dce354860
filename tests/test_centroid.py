# Common centroid check tests

import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layoutcheck.centroid import Finger, Instance, orientation, read_placement, read_schematic  # noqa: E402
from layoutcheck.kit import CheckError, magicrc  # noqa: E402

CASES = ROOT / "tests/cases"
ROW_SCRIPT = CASES / "centroid_row.tcl"
SCHEMATIC = CASES / "centroid_row.sp"
GOOD = CASES / "centroid_good.placement"


def draw(folder, placement):
    """Draw the row that a placement file states, with the test schematic's nets."""
    assert shutil.which("magic"), "magic is not on the PATH"
    gds = folder / f"{Path(placement).stem}.gds"
    environment = {**os.environ, "CENTROID_DRAW": str(placement), "CENTROID_SCHEMATIC": str(SCHEMATIC),
                   "CENTROID_GDS": str(gds)}
    print(f"drawing {placement} into {gds}")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(ROW_SCRIPT)],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=120)
    assert gds.is_file() and gds.stat().st_size > 0, result.stdout[-2000:]
    return gds


def run_centroid(gds, placement=GOOD, *arguments, schematic=SCHEMATIC, env=None):
    command = [sys.executable, "-m", "layoutcheck.centroid", str(gds), *map(str, arguments)]
    if placement is not None:
        command += ["--placement", str(placement)]
    if schematic is not None:
        command += ["--schematic", str(schematic)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)
    print(result.stdout, result.stderr)
    return result


def edited(folder, name, keep):
    """A copy of the good placement with only the lines that keep accepts."""
    lines = [line for line in GOOD.read_text().splitlines(keepends=True) if keep(line)]
    path = folder / name
    path.write_text("".join(lines))
    return path


@pytest.fixture
def good_row(tmp_path):
    return draw(tmp_path, GOOD)


def test_good_placement_passes(good_row):
    result = run_centroid(good_row)
    assert result.returncode == 0
    assert "14 MOS fingers in the layout, 14 placed in 1 row" in result.stdout
    assert "row stack at y 0.000 um: 14 fingers, pitch 1.600 um, centre +10.400 um, ends dummy/dummy" in result.stdout
    for half in ("S0 A", "S0 B", "S1 A", "S1 B", "R A", "R B"):
        assert f"  {half}: 2 fingers, offset +0.000 um (+0.000 pitch), ok" in result.stdout
    assert "widths: 8 instances drawn in the rows, 0 violations" in result.stdout
    assert "centroid: 0 violations" in result.stdout


def test_swap_of_b_halves_fails(tmp_path):
    result = run_centroid(draw(tmp_path, CASES / "centroid_swap.placement"))
    assert result.returncode == 1
    assert ("finger 2 (XM0B): the layout finger there has gate VG, n1m left and VSS right, "
            "which are XM1B's") in result.stdout
    assert "finger 4 (XM1B): the layout finger there has gate VG, n0m left and VSS right" in result.stdout
    assert "S1 B: 2 fingers, offset -1.600 um (-1.000 pitch), violation" in result.stdout
    assert "S0 B: 2 fingers, offset +1.600 um (+1.000 pitch), violation" in result.stdout
    assert "S0 A: 2 fingers, offset +0.000 um (+0.000 pitch), ok" in result.stdout
    assert "centroid: 4 violations" in result.stdout


def test_reversed_finger_fails(tmp_path):
    result = run_centroid(draw(tmp_path, CASES / "centroid_reversed.placement"))
    assert result.returncode == 1
    assert "finger 10 (XM1A) is drawn sd, reversed from the placed ds" in result.stdout
    assert "S1 A: 2 fingers, offset +0.000 um (+0.000 pitch), ok" in result.stdout
    assert "centroid: 1 violation" in result.stdout


def test_missing_end_dummy_fails(tmp_path):
    placement = CASES / "centroid_no_dummy.placement"
    result = run_centroid(draw(tmp_path, placement), placement)
    assert result.returncode == 1
    assert "ends active/dummy" in result.stdout
    assert "no dummy at the left end, the finger there is XM0A" in result.stdout
    assert "no dummy at the right end" not in result.stdout


def test_finger_missing_from_layout_fails(tmp_path):
    drawing = edited(tmp_path, "drawing.placement", lambda line: not line.startswith("stack 5 "))
    result = run_centroid(draw(tmp_path, drawing))
    assert result.returncode == 1
    assert "finger 5 (XMRA): the layout has no channel centred at x 8.000, y 0.000 um" in result.stdout
    assert "R A: 1 finger, offset +2.400 um (+1.500 pitch), violation" in result.stdout


def test_finger_missing_from_placement_fails(good_row, tmp_path):
    placement = edited(tmp_path, "short.placement", lambda line: not line.startswith("stack 13 "))
    result = run_centroid(good_row, placement)
    assert result.returncode == 1
    assert "the layout finger at x 20.800 um (gate VSS, VSS left and VSS right) is in the row but not in the placement" \
        in result.stdout
    assert "no dummy at the right end" in result.stdout


def test_schematic_sizes_and_continuations():
    instances = read_schematic(SCHEMATIC, "centroid_row")
    assert len(instances) == 8
    stacked = instances["XM1A"]
    assert (stacked.drain, stacked.gate, stacked.source, stacked.model) == ("OUT1", "VG", "n1m", "sg13_hv_nmos")
    assert stacked.width == pytest.approx(2) and stacked.length == pytest.approx(0.5)
    assert instances["XMD0"].tied_off() and not instances["XM1B"].tied_off()


def test_orientation_from_the_nets_beside_the_channel():
    box = (0, 0, 0.5, 1)
    stack = Instance("XM0A", "OUT0", "VG", "n0m", "sg13_hv_nmos", 2, 0.5, 1)
    dummy = Instance("XMD0", "VSS", "VSS", "VSS", "sg13_hv_nmos", 1, 0.5, 1)

    def finger(left, right):
        return Finger("sg13_hv_nmos", 1, 0.5, box, "VG", [left, right], left, right)

    assert orientation(finger("OUT0", "n0m"), stack) == "ds"
    assert orientation(finger("n0m", "OUT0"), stack) == "sd"
    assert orientation(finger("n0m", "?"), stack) is None
    assert orientation(finger("VSS", "VSS"), dummy) == "any"


# Every case below must refuse to judge
def test_missing_layout():
    result = run_centroid(ROOT / "build/missing/missing.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stderr


def test_missing_placement(tmp_path, good_row):
    result = run_centroid(good_row, tmp_path / "missing.placement")
    assert result.returncode == 2
    assert "there is no placement file" in result.stderr

    # Beside the GDS is where the check looks by default
    result = run_centroid(good_row, None)
    assert result.returncode == 2
    assert f"there is no placement file {good_row.with_suffix('.placement')}" in result.stderr


def test_missing_schematic(good_row):
    result = run_centroid(good_row, schematic=None)
    assert result.returncode == 2
    assert "cannot read the schematic" in result.stderr


@pytest.mark.parametrize("line, message", [
    ("stack 0 XMD0 dummy - ds 0.000\n", "has 7 fields"),
    ("stack 0 XMD0 dummy - up 0.000 0.000\n", "orientation up is none of sd, ds"),
    ("stack 0 XMD0 dummy C ds 0.000 0.000\n", "half C is none of A, B, -"),
    ("stack 0 XMD0 dummy - ds zero 0.000\n", "could not convert"),
])
def test_garbled_placement(tmp_path, line, message):
    path = tmp_path / "garbled.placement"
    path.write_text(line)
    with pytest.raises(CheckError, match=message):
        read_placement(path)


def test_placement_out_of_order(tmp_path, good_row):
    text = GOOD.read_text().replace("stack 1 XM0A S0 A ds 1.600", "stack 1 XM0A S0 A ds 30.000")
    path = tmp_path / "order.placement"
    path.write_text(text)
    result = run_centroid(good_row, path)
    assert result.returncode == 2
    assert "row stack of the placement is not in order of x at index 2" in result.stderr


def test_garbled_file(tmp_path):
    noise = random.Random(1)
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(noise.randrange(256) for _ in range(4000)))
    result = run_centroid(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_file(tmp_path, good_row):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(good_row.read_bytes()[:2000])
    result = run_centroid(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_cell(good_row):
    result = run_centroid(good_row, GOOD, "dist")
    assert result.returncode == 2
    assert "has no cell dist" in result.stderr


def test_no_device(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wires")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 5, 0.2))
    layout.write(str(tmp_path / "wires.gds"))
    result = run_centroid(tmp_path / "wires.gds")
    assert result.returncode == 2
    assert "has no MOS device" in result.stderr


def test_magic_missing(tmp_path, good_row):
    (tmp_path / "bin").mkdir()
    result = run_centroid(good_row, env={**os.environ, "PATH": str(tmp_path / "bin")})
    assert result.returncode == 2
    assert "magic is not on the PATH" in result.stderr


def test_wrong_kit(tmp_path, good_row):
    result = run_centroid(good_row, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 2
    assert "kit is not under" in result.stderr

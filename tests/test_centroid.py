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

from layoutcheck.centroid import Finger, find_groups  # noqa: E402
from layoutcheck.kit import magicrc  # noqa: E402

ROW_SCRIPT = ROOT / "tests/cases/layoutcheck_row.tcl"


def draw_row(folder, order):
    """Draw a row of one-finger nmos devices, D for a dummy, A or B for an output."""
    assert shutil.which("magic"), "magic is not on the PATH"
    gds = folder / "row.gds"
    environment = {**os.environ, "ROW_ORDER": order, "ROW_GDS": str(gds)}
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(ROW_SCRIPT)],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=120)
    assert gds.is_file() and gds.stat().st_size > 0, result.stdout[-2000:]
    return gds


def run_centroid(*arguments, env=None):
    result = subprocess.run([sys.executable, "-m", "layoutcheck.centroid", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)
    print(result.stdout, result.stderr)
    return result


@pytest.fixture
def mirrored_row(tmp_path):
    return draw_row(tmp_path, "D A B B A D")


def test_mirrored_row_passes(mirrored_row):
    result = run_centroid(mirrored_row)
    assert result.returncode == 0
    assert "row sg13_hv_nmos w 1 l 0.5" in result.stdout
    assert "6 fingers, 2 dummies, pitch 1.600 um, ends dummy/dummy" in result.stdout
    assert "group OUTA: 2 fingers, offset +0.000 um (+0.00 pitch), ok" in result.stdout
    assert "group OUTB: 2 fingers, offset +0.000 um (+0.00 pitch), ok" in result.stdout


def test_swapped_row_fails(tmp_path):
    result = run_centroid(draw_row(tmp_path, "D A A B B D"), "row")
    assert result.returncode == 1
    assert "group OUTA: 2 fingers, offset -1.600 um (-1.00 pitch), violation" in result.stdout
    assert "group OUTB: 2 fingers, offset +1.600 um (+1.00 pitch), violation" in result.stdout


def test_missing_end_dummy_fails(tmp_path):
    result = run_centroid(draw_row(tmp_path, "A B B A D"))
    assert result.returncode == 1
    assert "no dummy at the left end" in result.stdout
    assert "no dummy at the right end" not in result.stdout


def test_single_finger_is_skipped(tmp_path):
    result = run_centroid(draw_row(tmp_path, "D A D"))
    assert result.returncode == 0
    assert "skipped, a single group of 1 finger" in result.stdout


def test_groups_follow_series_stacks():
    box = (0, 0, 0.5, 1)

    def finger(drain, gate, source):
        return Finger("sg13_hv_nmos", 1, 0.5, box, gate, [drain, source])

    # Two stacked outputs on one gate line, bottom fingers on VSS
    fingers = [
        finger("MIDA", "VG", "VSS"), finger("OUTA", "VG", "MIDA"),
        finger("MIDB", "VG", "VSS"), finger("OUTB", "VG", "MIDB"),
        finger("OUTB", "VG", "MIDB"), finger("MIDB", "VG", "VSS"),
        finger("OUTA", "VG", "MIDA"), finger("MIDA", "VG", "VSS"),
    ]
    groups = {name: len(members) for name, members in find_groups(fingers)}
    assert groups == {"MIDA+OUTA": 4, "MIDB+OUTB": 4}


def test_dummies_are_tied_off():
    box = (0, 0, 0.5, 1)
    assert Finger("sg13_hv_pmos", 1, 0.5, box, "VDD", ["VDD", "VDD"]).is_dummy()
    assert Finger("sg13_hv_nmos", 1, 0.5, box, "VSS", ["VSS", "sub!"]).is_dummy()
    assert Finger("sg13_hv_nmos", 1, 0.5, box, "NB", ["NB", "NB"]).is_dummy()
    assert not Finger("sg13_hv_nmos", 1, 0.5, box, "VBN", ["VSS", "VSS"]).is_dummy()


# Every case below must refuse to judge
def test_missing_file(tmp_path):
    result = run_centroid(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stderr


def test_garbled_file(tmp_path):
    noise = random.Random(1)
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(noise.randrange(256) for _ in range(4000)))
    result = run_centroid(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_file(tmp_path, mirrored_row):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(mirrored_row.read_bytes()[:2000])
    result = run_centroid(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_cell(mirrored_row):
    result = run_centroid(mirrored_row, "dist")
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


def test_magic_missing(tmp_path, mirrored_row):
    (tmp_path / "bin").mkdir()
    result = run_centroid(mirrored_row, env={**os.environ, "PATH": str(tmp_path / "bin")})
    assert result.returncode == 2
    assert "magic is not on the PATH" in result.stderr


def test_wrong_kit(tmp_path, mirrored_row):
    result = run_centroid(mirrored_row, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 2
    assert "kit is not under" in result.stderr

# Latch-up and wide-line space rule tests

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# GDS layer and datatype, written out here to cross-check the kit layer table
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "TopMetal2": (134, 0),
}

# A pSD-PWell tie at the origin and a narrow Metal1 line, present in every case
BASE = [
    ("Activ", (0, 0, 1, 1)),
    ("pSD", (-0.2, -0.2, 1.2, 1.2)),
    ("Metal1", (0, -5, 5, -4.8)),
]


def island(gap):
    """A 1 um N+ island whose far side is gap + 1 um from the tie."""
    return [("Activ", (1 + gap, 0, 2 + gap, 1))]


def wide_pair(layer, width, space, run, y=10, length=20):
    """A wide line and a 0.2 um line beside it over the given run."""
    return [
        (layer, (0, y, length, y + width)),
        (layer, (0, y + width + space, run, y + width + space + 0.2)),
    ]


def write_gds(path, shapes, cell="blk"):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(*arguments, env=None):
    result = subprocess.run([sys.executable, "-m", "layoutcheck.rules", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    print(result.stdout, result.stderr)
    return result


def test_klayout_importable():
    import klayout.db  # noqa: F401


CASES = {
    "clean": (BASE + island(15) + wide_pair("Metal1", 0.5, 0.23, 2), 0,
              ["farthest N+ Activ 16.0 um", "nearest space beside a wide line 0.230 um",
               "TM2.bR  TopMetal2  nothing to judge, no TopMetal2", "rules: 0 violations"]),
    "metal1 space 0.20 beside 0.5 over 2 um": (BASE + wide_pair("Metal1", 0.5, 0.20, 2), 1,
                                               ["M1.e violation: space 0.200 um over a 2.000 um run"]),
    "metal1 space 0.20 beside 0.5 over 0.8 um": (BASE + wide_pair("Metal1", 0.5, 0.20, 0.8), 0,
                                                 ["M1.e    Metal1     no space under 0.440 um"]),
    "metal1 space 0.20 beside exactly 0.3": (BASE + wide_pair("Metal1", 0.3, 0.20, 2), 0,
                                             ["M1.e    Metal1     nothing to judge, no line wider than 0.3 um"]),
    "metal1 space 0.50 beside 12 over 12 um": (BASE + wide_pair("Metal1", 12, 0.5, 12), 1,
                                               ["M1.f violation: space 0.500 um", "nearest space beside a wide line 0.500 um"]),
    "metal2 space 0.23 beside 0.4": (BASE + wide_pair("Metal2", 0.4, 0.23, 2), 1,
                                     ["M2.e violation: space 0.230 um"]),
    "metal2 space 0.23 beside 0.39": (BASE + wide_pair("Metal2", 0.39, 0.23, 2), 0,
                                      ["M2.e    Metal2     nothing to judge"]),
    "topmetal2 space 4 beside 6 over 60 um": (BASE + wide_pair("TopMetal2", 6, 4, 60, length=80), 1,
                                              ["TM2.bR violation: space 4.000 um over a 60.000 um run"]),
    "topmetal2 space 4 beside 6 over 40 um": (BASE + wide_pair("TopMetal2", 6, 4, 40, length=80), 0,
                                              ["TM2.bR  TopMetal2  no space under 10.000 um"]),
    "island 25 um from the tie": (BASE + island(25), 1,
                                  ["farthest N+ Activ 26.0 um", "LU.b violation: 1.000 um2 of N+ Activ beyond 20 um"]),
    "island 15 um diagonal from the tie": (BASE + [("Activ", (15, 15, 16, 16))], 1,
                                           ["farthest N+ Activ 21.21 um", "LU.b violation"]),
    "island 25 um from the tie inside an NWell": (BASE + island(25) + [("NWell", (24, -2, 29, 3))], 0,
                                                  ["nothing to judge, no N+ Activ outside an NWell"]),
    "no tie": ([("Activ", (0, 0, 1, 1)), ("Metal1", (0, -5, 5, -4.8))], 1,
               ["no pSD-PWell tie at all", "LU.b violation"]),
}


@pytest.mark.parametrize("case", CASES)
def test_rules(tmp_path, case):
    shapes, code, texts = CASES[case]
    result = run_rules(write_gds(tmp_path / "case.gds", shapes))
    assert result.returncode == code
    for text in texts:
        farthest = re.match(r"farthest N\+ Activ (\S+) um", text)
        if farthest:
            # The distance is found by bisection and is good to about 0.01 um
            measured = re.search(r"farthest N\+ Activ (\S+) um", result.stdout)
            assert measured and float(measured[1]) == pytest.approx(float(farthest[1]), abs=0.01)
        else:
            assert text in result.stdout


def test_cell_named_on_the_command_line(tmp_path):
    gds = write_gds(tmp_path / "case.gds", BASE + island(15), cell="casc_bias")
    result = run_rules(gds, "casc_bias")
    assert result.returncode == 0
    assert "cell casc_bias" in result.stdout


# Every case below must refuse to judge
def test_missing_file(tmp_path):
    result = run_rules(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stderr


def test_garbled_file(tmp_path):
    noise = random.Random(1)
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(noise.randrange(256) for _ in range(4000)))
    result = run_rules(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_file(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", BASE + island(15) + wide_pair("Metal1", 0.5, 0.23, 2))
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole.read_bytes()[:300])
    result = run_rules(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_cell(tmp_path):
    result = run_rules(write_gds(tmp_path / "case.gds", BASE), "dist")
    assert result.returncode == 2
    assert "has no cell dist" in result.stderr


def test_no_activ(tmp_path):
    result = run_rules(write_gds(tmp_path / "case.gds", [("Metal1", (0, 0, 5, 0.2))]))
    assert result.returncode == 2
    assert "has no Activ" in result.stderr


def test_no_metal1(tmp_path):
    result = run_rules(write_gds(tmp_path / "case.gds", BASE[:2]))
    assert result.returncode == 2
    assert "has no Metal1" in result.stderr


def test_klayout_missing(tmp_path):
    gds = write_gds(tmp_path / "case.gds", BASE)

    # Shadow the klayout package with one that cannot be imported
    (tmp_path / "shadow/klayout").mkdir(parents=True)
    (tmp_path / "shadow/klayout/__init__.py").write_text("raise ImportError('shadowed for the test')\n")
    result = run_rules(gds, env={**os.environ, "PYTHONPATH": str(tmp_path / "shadow")})
    assert result.returncode == 2
    assert "klayout Python module cannot be imported" in result.stderr


def test_wrong_kit(tmp_path):
    gds = write_gds(tmp_path / "case.gds", BASE)
    result = run_rules(gds, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 2
    assert "kit is not under" in result.stderr

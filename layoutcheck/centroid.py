# Common centroid of matched rows

import argparse
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

from layoutcheck.kit import CheckError, magicrc

# Fingers of one size whose channel centres agree this closely share a row (um)
ROW_TOLERANCE = 0.1

# Slack on the half-pitch limit for rounding of the centres (um)
CENTRE_SLACK = 0.001

MAGIC_TIMEOUT = 600

SUPPLY = re.compile(r"(?i)^([ad]?(vdd|vss|vcc|vee|gnd)\w*|sub)!?$")

FLAT_CELL = "layoutcheck_flat"

# Read, flatten and extract the cell, then look up every device's channel.
# The .ext file gives only a corner of each channel, so the script selects the
# channel chunk under that corner to get its box.
SCRIPT = r"""
proc report {text} {puts stdout "layoutcheck: $text"}

if {[catch {
    gds read layout.gds
    set cells [cellname list allcells]
    set cell {@CELL@}
    if {$cell eq ""} {
        set tops {}
        foreach name [cellname list topcells] {
            if {$name ne "(UNNAMED)" && [lsearch -exact $cells $name] >= 0} {lappend tops $name}
        }
        if {[llength $tops] != 1} {error "the file has [llength $tops] top cells ($tops), name the cell to check"}
        set cell [lindex $tops 0]
    }
    if {[lsearch -exact $cells $cell] < 0} {error "the file has no cell $cell"}
    report "cell $cell"

    load $cell
    flatten @FLAT@
    load @FLAT@
    extract no all
    extract all

    units internal
    set channel {nfet,pfet,hvnfet,hvpfet}
    set file [open @FLAT@.ext r]
    while {[gets $file line] >= 0} {
        if {[regexp {^device \S+ \S+ (-?\d+) (-?\d+)} $line -> x y]} {
            box values $x $y [expr {$x + 1}] [expr {$y + 1}]
            select clear
            if {![catch {select chunk $channel; select bbox} found] && [llength $found] == 4} {
                report "channel $x $y $found"
            }
        }
    }
    close $file
    select clear
} message]} {
    report "error $message"
} else {
    report "done"
}
quit -noprompt
"""


class Finger:
    """One MOS device of the extracted cell."""

    def __init__(self, model, width, length, box, gate, diffusions):
        self.model = model
        self.width = width
        self.length = length
        self.box = box
        self.gate = gate
        self.diffusions = diffusions
        self.x = (box[0] + box[2]) / 2
        self.y = (box[1] + box[3]) / 2

    @property
    def nets(self):
        return {self.gate, *self.diffusions}

    def is_dummy(self):
        return len(self.nets) == 1 or all(is_supply(net) for net in self.nets)


def count(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def is_supply(net):
    return bool(SUPPLY.match(net) or SUPPLY.match(re.split(r"[./]", net)[-1]))


def run_magic(gds, cell, timeout):
    if shutil.which("magic") is None:
        raise CheckError("magic is not on the PATH")
    startup = magicrc()

    with tempfile.TemporaryDirectory(prefix="layoutcheck.") as folder:
        folder = Path(folder)
        try:
            shutil.copyfile(gds, folder / "layout.gds")
        except OSError as error:
            raise CheckError(f"cannot copy {gds}: {error}") from error
        script = SCRIPT.replace("@CELL@", cell or "").replace("@FLAT@", FLAT_CELL)
        (folder / "script.tcl").write_text(script)

        # Run Magic in batch, with no window and no console
        try:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(startup), "script.tcl"],
                                    cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise CheckError(f"magic did not finish within {timeout} s") from error

        # Collect the markers that the script printed
        reports = [line[len("layoutcheck: "):] for line in result.stdout.splitlines()
                   if line.startswith("layoutcheck: ")]
        errors = [text[len("error "):] for text in reports if text.startswith("error ")]

        # Magic reads what it can of a damaged file and only prints the damage.
        # It reports layers that it does not know the same way, which are no damage.
        damage = [line for line in result.stdout.splitlines()
                  if line.startswith("Error while reading") and "Unknown layer" not in line]
        if damage:
            raise CheckError(f"magic cannot read {gds}: {damage[0]}")
        if errors:
            raise CheckError(f"magic failed: {errors[0]}")
        if "done" not in reports:
            tail = "\n".join(result.stdout.splitlines()[-15:])
            raise CheckError(f"magic stopped early (exit {result.returncode}):\n{tail}")

        extract = folder / f"{FLAT_CELL}.ext"
        if not extract.is_file():
            raise CheckError("magic wrote no extraction file")
        cell_name = next((text[len("cell "):] for text in reports if text.startswith("cell ")), cell)
        channels = {}
        for text in reports:
            fields = text.split()
            if len(fields) == 7 and fields[0] == "channel":
                channels[(int(fields[1]), int(fields[2]))] = tuple(int(field) for field in fields[3:])
        return cell_name, extract.read_text(), channels


def parse_fingers(text, channels):
    """MOS devices of a Magic .ext file, with boxes in um."""
    scale = None
    fingers = []
    for line in text.splitlines():
        if line.startswith("scale "):
            # Length scale is in centimicrons per unit
            scale = float(line.split()[3]) / 100
        if not line.startswith("device "):
            continue
        tokens = re.findall(r'"([^"]*)"|(\S+)', line)
        words = [bare for quoted, bare in tokens[:7]]
        model = words[2]
        if not re.search(r"[np]mos", model):
            continue
        if scale is None:
            raise CheckError("the extraction file has no scale line")

        # Split the parameters from the quoted terminal nets
        parameters = {}
        bare_numbers = []
        rest = tokens[7:]
        while rest and not rest[0][0]:
            word = rest.pop(0)[1]
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key] = value
            else:
                bare_numbers.append(word)
        nets = [quoted for quoted, bare in rest if quoted]
        if len(nets) < 3:
            raise CheckError(f"cannot read the terminals of: {line}")
        length = float(parameters.get("l", bare_numbers[0] if bare_numbers else 0)) * scale
        width = float(parameters.get("w", bare_numbers[1] if len(bare_numbers) > 1 else 0)) * scale

        # Take the channel box from Magic, or the corner and size if it found none
        x, y = int(words[3]), int(words[4])
        box = channels.get((x, y))
        if box:
            box = tuple(value * scale for value in box)
        else:
            box = (x * scale, y * scale, x * scale + length, y * scale + width)
        fingers.append(Finger(model, round(width, 4), round(length, 4), box, nets[1], nets[2:]))
    return fingers


def find_rows(fingers, tolerance):
    sizes = defaultdict(list)
    for finger in fingers:
        sizes[(finger.model, finger.width, finger.length)].append(finger)

    rows = []
    for key in sorted(sizes):
        row = []
        for finger in sorted(sizes[key], key=lambda finger: finger.y):
            if row and finger.y - row[0].y > tolerance:
                rows.append(sorted(row, key=lambda finger: finger.x))
                row = []
            row.append(finger)
        rows.append(sorted(row, key=lambda finger: finger.x))
    return rows


def find_groups(active):
    """Outputs of a row: fingers joined by nets that not every finger shares."""
    shared = set.intersection(*(finger.nets for finger in active))
    parent = list(range(len(active)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # Join fingers on a private net or with exactly the same nets
    owners = {}
    for index, finger in enumerate(active):
        keys = [net for net in finger.nets if net not in shared and not is_supply(net)]
        keys.append(tuple(sorted(finger.nets)))
        for key in keys:
            if key in owners:
                parent[root(index)] = root(owners[key])
            else:
                owners[key] = index

    groups = defaultdict(list)
    for index, finger in enumerate(active):
        groups[root(index)].append(finger)
    named = []
    for members in groups.values():
        private = sorted({net for finger in members for net in finger.nets
                          if net not in shared and not is_supply(net)})
        signals = sorted(net for net in members[0].nets if not is_supply(net))
        named.append(("+".join(private or signals or sorted(members[0].nets)), members))
    return sorted(named, key=lambda group: min(finger.x for finger in group[1]))


def check_row(row):
    """Report one row and return its number of violations."""
    first = row[0]
    active = [finger for finger in row if not finger.is_dummy()]
    xs = [finger.x for finger in row]
    pitch = statistics.median(b - a for a, b in zip(xs, xs[1:])) if len(row) > 1 else 0.0
    ends = "/".join("dummy" if finger.is_dummy() else "active" for finger in (row[0], row[-1]))
    print(f"row {first.model} w {first.width:g} l {first.length:g} at y {first.y:.3f} um: "
          f"{count(len(row), 'finger')}, {count(len(row) - len(active), 'dummy', 'dummies')}, "
          f"pitch {pitch:.3f} um, ends {ends}")

    if not active:
        print("  skipped, dummies only")
        return 0
    groups = find_groups(active)
    if len(active) <= 2 and len(groups) == 1:
        print(f"  skipped, a single group of {count(len(active), 'finger')} ({groups[0][0]}), nothing to match")
        return 0

    violations = 0
    for side, finger in (("left", row[0]), ("right", row[-1])):
        if not finger.is_dummy():
            print(f"  violation: no dummy at the {side} end, the finger at x {finger.x:.3f} um is on "
                  f"{', '.join(sorted(finger.nets))}")
            violations += 1

    # Compare every group's mean position with the centre of the active fingers
    centre = statistics.fmean(finger.x for finger in active)
    for name, members in groups:
        offset = statistics.fmean(finger.x for finger in members) - centre
        pitches = offset / pitch if pitch else 0.0
        verdict = "ok"
        if abs(offset) > pitch / 2 + CENTRE_SLACK:
            verdict = "violation, off centre by more than half a pitch"
            violations += 1
        print(f"  group {name}: {count(len(members), 'finger')}, "
              f"offset {offset:+.3f} um ({pitches:+.2f} pitch), {verdict}")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layoutcheck.centroid",
                                     description="Check the common centroid of the matched rows of a GDS cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check, the single top cell by default")
    parser.add_argument("--tolerance", type=float, default=ROW_TOLERANCE,
                        help=f"largest y difference of the channel centres in one row, um (default {ROW_TOLERANCE})")
    parser.add_argument("--timeout", type=float, default=MAGIC_TIMEOUT,
                        help=f"time allowed for Magic, s (default {MAGIC_TIMEOUT})")
    options = parser.parse_args(argv)

    # Extract the cell and read its fingers
    try:
        gds = Path(options.gds)
        if not gds.is_file():
            raise CheckError(f"{gds} does not exist")
        cell, text, channels = run_magic(gds, options.cell, options.timeout)
        fingers = parse_fingers(text, channels)
        if not fingers:
            raise CheckError(f"cell {cell} has no MOS device")
    except CheckError as error:
        print(f"centroid: cannot check: {error}", file=sys.stderr)
        return 2

    rows = find_rows(fingers, options.tolerance)
    print(f"centroid: {gds} cell {cell}, {count(len(fingers), 'MOS finger')} in {count(len(rows), 'row')}")
    violations = sum(check_row(row) for row in rows)
    print(f"centroid: {count(violations, 'violation')}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

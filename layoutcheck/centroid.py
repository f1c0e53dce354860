# Common centroid of matched rows against the intended placement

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

ROOT = Path(__file__).resolve().parents[1]

# A layout finger stands on its placed point when its channel centre is this close (um)
PLACE_TOLERANCE = 0.02

# Every half of a group centres within this part of the row's finger pitch
CENTRE_PART = 1 / 20

# Slack on the centre limit for rounding of the centres (um)
CENTRE_SLACK = 0.001

# An instance's fingers add up to its width within this part
WIDTH_TOLERANCE = 0.01

MAGIC_TIMEOUT = 600

DUMMY = "dummy"
HALVES = ("A", "B", "-")
ORIENTS = ("sd", "ds")
PLACEMENT_FIELDS = "row index instance group half orient x_um y_um".split()

FLAT_CELL = "layoutcheck_flat"

# Read, flatten and extract the cell, then look up every device's channel and
# the nets of the diffusion just left and right of it.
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
    set diffusion {ndiff,pdiff,hvndiff,hvpdiff,ndiffc,pdiffc,hvndiffc,hvpdiffc}
    set file [open @FLAT@.ext r]
    while {[gets $file line] >= 0} {
        if {![regexp {^device \S+ \S+ (-?\d+) (-?\d+)} $line -> x y]} continue
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select clear
        if {[catch {select chunk $channel; select bbox} found] || [llength $found] != 4} continue
        lassign $found left bottom right top
        set middle [expr {($bottom + $top) / 2}]

        # Probe one unit of diffusion beside each edge; ? where none is found
        set sides {}
        foreach {from to} [list [expr {$left - 1}] $left $right [expr {$right + 1}]] {
            box values $from $middle $to [expr {$middle + 1}]
            select clear
            if {[catch {select area $diffusion; getnode} node] || [llength $node] != 1} {set node ?}
            lappend sides $node
        }
        report "channel $x $y $found $sides"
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
    """One MOS device of the extracted cell, with the nets left and right of its channel."""

    def __init__(self, model, width, length, box, gate, diffusions, left="?", right="?"):
        self.model = model
        self.width = width
        self.length = length
        self.box = box
        self.gate = gate
        self.diffusions = diffusions
        self.left = left
        self.right = right
        self.x = (box[0] + box[2]) / 2
        self.y = (box[1] + box[3]) / 2

    def key(self):
        return terminal_key(self.gate, self.diffusions)

    def describe(self):
        return f"gate {self.gate}, {self.left} left and {self.right} right"


class Instance:
    """One MOS instance of the schematic."""

    def __init__(self, name, drain, gate, source, model, width, length, multiplier):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.model = model
        self.width = width
        self.length = length
        self.multiplier = multiplier

    def key(self):
        return terminal_key(self.gate, (self.drain, self.source))

    def tied_off(self):
        return self.drain == self.gate == self.source

    def describe(self):
        return f"drain {self.drain}, gate {self.gate}, source {self.source}"


class Placed:
    """One line of a placement file."""

    def __init__(self, line_number, row, index, instance, group, half, orient, x, y):
        self.line_number = line_number
        self.row = row
        self.index = index
        self.instance = instance
        self.group = group
        self.half = half
        self.orient = orient
        self.x = x
        self.y = y


def terminal_key(gate, diffusions):
    return gate.upper(), frozenset(net.upper() for net in diffusions)


def count(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def spice_number(text):
    """A SPICE value in its own unit, with the scale suffix applied."""
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text)
    if not match:
        raise ValueError(text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def read_schematic(path, cell):
    """MOS instances of one subcircuit of a SPICE file, by upper-case name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the schematic {path}: {error}") from error

    # Join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    instances = {}
    inside = False
    found = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] not in "xm":
            continue

        # Nets up to the model, which is the last word that is not a parameter
        bare = [index for index, word in enumerate(words) if "=" not in word]
        model = words[bare[-1]]
        if not re.search(r"(?i)[np](mos|fet)", model):
            continue
        nets = words[1:bare[-1]]
        if len(nets) < 3:
            raise CheckError(f"cannot read the terminals of {words[0]} in {path}")
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width = spice_number(parameters.get("w", "0")) * 1e6
            length = spice_number(parameters.get("l", "0")) * 1e6
            multiplier = spice_number(parameters.get("m", "1"))
        except ValueError as error:
            raise CheckError(f"cannot read the size of {words[0]} in {path}: {error}") from error
        instances[words[0].upper()] = Instance(words[0], nets[0], nets[1], nets[2], model,
                                               width, length, multiplier)
    if not found:
        raise CheckError(f"the schematic {path} has no subcircuit {cell}")
    return instances


def read_placement(path):
    """Fingers of a placement file, in its order."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError as error:
        raise CheckError(f"there is no placement file {path}") from error
    except OSError as error:
        raise CheckError(f"cannot read the placement file {path}: {error}") from error

    placed = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        where = f"{path} line {number}"
        if len(words) != len(PLACEMENT_FIELDS):
            raise CheckError(f"{where} has {len(words)} fields, not the {len(PLACEMENT_FIELDS)} of "
                             f"'{' '.join(PLACEMENT_FIELDS)}'")
        row, index, instance, group, half, orient, x, y = words
        if half not in HALVES:
            raise CheckError(f"{where}: half {half} is none of {', '.join(HALVES)}")
        if orient not in ORIENTS:
            raise CheckError(f"{where}: orientation {orient} is none of {', '.join(ORIENTS)}")
        if group == DUMMY and half != "-":
            raise CheckError(f"{where}: a dummy has no half")
        try:
            placed.append(Placed(number, row, int(index), instance, group, half, orient, float(x), float(y)))
        except ValueError as error:
            raise CheckError(f"{where}: {error}") from error
    if not placed:
        raise CheckError(f"the placement file {path} places no finger")
    return placed


def group_rows(placed):
    """Placed fingers by row, in index order, after checking that the file agrees with itself."""
    rows = defaultdict(list)
    for finger in placed:
        rows[finger.row].append(finger)

    roles = {}
    for name, fingers in rows.items():
        fingers.sort(key=lambda finger: finger.index)
        if [finger.index for finger in fingers] != list(range(len(fingers))):
            raise CheckError(f"row {name} of the placement does not number its fingers 0 to {len(fingers) - 1}")
        if len(fingers) < 3:
            raise CheckError(f"row {name} of the placement has {count(len(fingers), 'finger')}, "
                             "too few for a dummy at each end")
        for before, after in zip(fingers, fingers[1:]):
            if after.x <= before.x:
                raise CheckError(f"row {name} of the placement is not in order of x at index {after.index}")
        for finger in fingers:
            role = (finger.group, finger.half)
            if roles.setdefault(finger.instance.upper(), role) != role:
                raise CheckError(f"{finger.instance} has two groups or halves in the placement "
                                 f"(line {finger.line_number})")
    return dict(rows), roles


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
            if len(fields) == 9 and fields[0] == "channel":
                box = tuple(int(field) for field in fields[3:7])
                channels[(int(fields[1]), int(fields[2]))] = (box, fields[7], fields[8])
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
        box, left, right = channels.get((x, y), (None, "?", "?"))
        if box:
            box = tuple(value * scale for value in box)
        else:
            box = (x * scale, y * scale, x * scale + length, y * scale + width)
        fingers.append(Finger(model, round(width, 4), round(length, 4), box, nets[1], nets[2:], left, right))
    return fingers


def orientation(finger, instance):
    """sd or ds for a finger drawn as the instance, any for a tied-off one, None if it cannot be told."""
    left, right = finger.left.upper(), finger.right.upper()
    drain, source = instance.drain.upper(), instance.source.upper()
    if drain == source:
        return "any"
    if (left, right) == (source, drain):
        return "sd"
    if (left, right) == (drain, source):
        return "ds"
    return None


def identify(finger, placed, instances, by_key):
    """The instance that a layout finger is drawn as, preferring the placed one among equals."""
    names = by_key.get(finger.key(), [])
    if placed.instance.upper() in names:
        return instances[placed.instance.upper()]
    return instances[names[0]] if names else None


def check_row(name, row, layout, instances, by_key, roles, used):
    """Report one placed row, and return its number of violations and its fingers as found."""
    violations = []

    # Find the layout finger on every placed point and compare it with the instance
    found = []
    for placed in row:
        near = [finger for finger in layout
                if abs(finger.x - placed.x) <= PLACE_TOLERANCE and abs(finger.y - placed.y) <= PLACE_TOLERANCE]
        label = f"finger {placed.index} ({placed.instance})"
        instance = instances.get(placed.instance.upper())
        if instance is None:
            violations.append(f"{label} is no MOS instance of the schematic")
        if not near:
            violations.append(f"{label}: the layout has no channel centred at x {placed.x:.3f}, y {placed.y:.3f} um")
            found.append((placed, None, None))
            continue
        finger = near[0]
        used.add(id(finger))
        drawn = identify(finger, placed, instances, by_key)
        if instance is not None and drawn is not instance:
            which = f"{drawn.name}'s" if drawn else "those of no instance of the schematic"
            violations.append(f"{label}: the layout finger there has {finger.describe()}, which are {which}, "
                              f"not {instance.describe()}")
        if drawn is not None:
            if finger.model.lower() != drawn.model.lower():
                violations.append(f"{label}: the layout finger there is a {finger.model}, "
                                  f"{drawn.name} is a {drawn.model}")
            if abs(finger.length - drawn.length) > WIDTH_TOLERANCE * drawn.length:
                violations.append(f"{label}: the layout finger there has l {finger.length:g} um, "
                                  f"{drawn.name} has {drawn.length:g} um")
            drawn_orient = orientation(finger, drawn)
            if drawn_orient is None:
                violations.append(f"{label}: the drain and source of the finger cannot be told from the "
                                  f"nets beside its channel ({finger.describe()})")
            elif drawn_orient != "any" and drawn_orient != placed.orient:
                violations.append(f"{label} is drawn {drawn_orient}, reversed from the placed {placed.orient}")
        found.append((placed, finger, drawn))

    # Pitch and centre from the layout where it has the finger, else from the placement
    xs = [finger.x if finger else placed.x for placed, finger, drawn in found]
    pitch = statistics.median(after - before for before, after in zip(xs, xs[1:]))
    centre = (xs[0] + xs[-1]) / 2
    limit = pitch * CENTRE_PART + CENTRE_SLACK

    # Every layout finger on the row's band that the placement leaves out
    y = statistics.fmean(placed.y for placed in row)
    for finger in layout:
        if id(finger) in used or not (finger.box[1] <= y <= finger.box[3]):
            continue
        if xs[0] - pitch - PLACE_TOLERANCE <= finger.x <= xs[-1] + pitch + PLACE_TOLERANCE:
            used.add(id(finger))
            violations.append(f"the layout finger at x {finger.x:.3f} um ({finger.describe()}) "
                              f"is in the row but not in the placement")

    # A tied-off dummy at each end, as drawn
    ends = []
    for side, (placed, finger, drawn) in (("left", found[0]), ("right", found[-1])):
        role = roles.get(drawn.name.upper()) if drawn else None
        is_dummy = role is not None and role[0] == DUMMY and drawn.tied_off()
        ends.append("dummy" if is_dummy else "active")
        if not is_dummy:
            what = f"{drawn.name}, {drawn.describe()}" if drawn else "no known instance"
            violations.append(f"no dummy at the {side} end, the finger there is {what}")

    print(f"row {name} at y {y:.3f} um: {count(len(row), 'finger')}, pitch {pitch:.3f} um, "
          f"centre {centre:+.3f} um, ends {'/'.join(ends)}")

    # Each half of each group about the row's centre, as drawn
    halves = defaultdict(list)
    for placed, finger, drawn in found:
        role = roles.get(drawn.name.upper()) if drawn else None
        if finger is not None and role is not None and role[0] != DUMMY:
            halves[role].append(finger.x)
    off_centre = 0
    for (group, half), members in sorted(halves.items(), key=lambda item: min(item[1])):
        offset = statistics.fmean(members) - centre
        verdict = "ok"
        if abs(offset) > limit:
            verdict = "violation, off centre by more than a twentieth of a pitch"
            off_centre += 1
        title = group if half == "-" else f"{group} {half}"
        print(f"  {title}: {count(len(members), 'finger')}, offset {offset:+.3f} um "
              f"({offset / pitch:+.3f} pitch), {verdict}")

    for text in violations:
        print(f"  violation: {text}")
    return len(violations) + off_centre, found


def check_widths(found, instances):
    """The fingers drawn as each instance add up to its schematic width."""
    widths = defaultdict(float)
    for placed, finger, drawn in found:
        if finger is not None and drawn is not None:
            widths[drawn.name.upper()] += finger.width
    violations = 0
    for name in sorted(widths):
        instance = instances[name]
        total = instance.width * instance.multiplier
        if abs(widths[name] - total) > WIDTH_TOLERANCE * total:
            print(f"  violation: {instance.name}'s fingers add up to w {widths[name]:g} um, "
                  f"the schematic has {total:g} um")
            violations += 1
    print(f"widths: {count(len(widths), 'instance')} drawn in the rows, {count(violations, 'violation')}")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layoutcheck.centroid",
                                     description="Check the matched rows of a GDS cell against the placement "
                                                 "that its layout script intends.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check, the single top cell by default")
    parser.add_argument("--placement", help="placement file, the GDS file's with the suffix .placement by default")
    parser.add_argument("--schematic", help="SPICE file with the cell's subcircuit, spice/CELL.sp by default")
    parser.add_argument("--timeout", type=float, default=MAGIC_TIMEOUT,
                        help=f"time allowed for Magic, s (default {MAGIC_TIMEOUT})")
    options = parser.parse_args(argv)

    # Read the placement, extract the cell and read its fingers and schematic
    try:
        gds = Path(options.gds)
        if not gds.is_file():
            raise CheckError(f"{gds} does not exist")
        placement = Path(options.placement or gds.with_suffix(".placement"))
        rows, roles = group_rows(read_placement(placement))
        cell, text, channels = run_magic(gds, options.cell, options.timeout)
        layout = parse_fingers(text, channels)
        if not layout:
            raise CheckError(f"cell {cell} has no MOS device")
        schematic = Path(options.schematic or ROOT / "spice" / f"{cell}.sp")
        instances = read_schematic(schematic, cell)
    except CheckError as error:
        print(f"centroid: cannot check: {error}", file=sys.stderr)
        return 2

    by_key = defaultdict(list)
    for name, instance in sorted(instances.items()):
        by_key[instance.key()].append(name)

    placed_count = sum(len(row) for row in rows.values())
    print(f"centroid: {gds} cell {cell}, placement {placement}, schematic {schematic}")
    print(f"centroid: {count(len(layout), 'MOS finger')} in the layout, {placed_count} placed in "
          f"{count(len(rows), 'row')}")
    violations = 0
    used = set()
    found = []
    for name, row in rows.items():
        row_violations, row_found = check_row(name, row, layout, instances, by_key, roles, used)
        violations += row_violations
        found += row_found
    violations += check_widths(found, instances)
    print(f"centroid: {count(violations, 'violation')}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

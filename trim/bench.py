# Production trim bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from trim import search

SEARCH_TEMP = 27
SEARCH_VDD = 3.3
LOWEST_A = 1e-6
HIGHEST_A = 20e-6
NGSPICE_SECONDS = 600

TOP_FILES = ("spice/wattle_core.sp", "spice/wattle_bias.sp")
TOP_CELL = "wattle_bias"
PORTS = ("VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
         "ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE").split()
SINKS = ("ISNK0", "ISNK1", "ISNK2", "ISNK3")
SOURCES = ("ISRC0", "ISRC1", "ISRC2", "ISRC3")
OUTPUTS = tuple(name.lower() for name in SINKS + SOURCES)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
    r"unable to open|undefined parameter|is not a valid .* line|too (few|many) parameters|"
    r"no such (command|vector)|unknown (subckt|model)|could not find|cannot open|syntax error",
    re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(.*?)[ \t]*$", re.MULTILINE)


class MeasurementError(Exception):
    pass


def spiceinit(pdk_root):
    folder = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    missing = [name for name in OSDI if not (folder / name).is_file()]
    if missing:
        raise MeasurementError(f"no OSDI model {', '.join(missing)} in {folder}")
    return "set num_threads=1\n" + "".join(f"osdi {folder / name}\n" for name in OSDI)


def header_at(text, temp, vdd):
    """Return the corner header moved to another temperature and supply."""
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if re.fullmatch(r"\s*\.temp\s+\S+\s*", line, re.I)]
    supplies = [index for index, line in enumerate(lines)
                if re.fullmatch(r"\s*\.param\s+vdd\s*=\s*\S+\s*", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise MeasurementError("the header needs exactly one .temp line and one .param vdd line")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return f"* moved to {temp:g} C, {vdd:g} V for the trim search\n" + "\n".join(lines) + "\n"


def macro_lines(title, header, netlist, includes, code):
    """Return the deck lines that drive the macro at a code with its outputs at half supply."""
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in includes]

    lines += ["", "* supplies", "Vvdd VDD 0 {vdd}", "Vvddd VDDD 0 {vddd}", "Vvss VSS 0 0"]

    lines += ["", "* reference", "Vvref vref_drive 0 1.2", "Rvref vref_drive VREF 20k", "Cvref VREF 0 1p"]

    lines += ["", "* enable and trim pins", "Ven en_drive 0 {vddd}", "Ren en_drive EN 1k"]
    for bit in range(search.BITS):
        level = "{vddd}" if code >> bit & 1 else "0"
        lines += [f"Vtrim{bit} trim{bit}_drive 0 {level}", f"Rtrim{bit} trim{bit}_drive TRIM{bit} 1k"]

    lines += ["", "* outputs held at half supply"]
    lines += [f"V{pin.lower()} {pin} 0 {{vdd/2}}" for pin in SINKS + SOURCES]

    lines += ["", f"X1 {' '.join(PORTS)} {TOP_CELL}"]
    return lines


def deck(title, header, netlist, includes, code):
    if not search.LOWEST_CODE <= code <= search.HIGHEST_CODE:
        raise ValueError(f"code {code} is outside the trim range")
    lines = macro_lines(title, header, netlist, includes, code)

    # Turn the sinks' sign, because a sink draws current out of its holding source.
    lines += ["", ".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += [f"let {pin.lower()} = -i(v{pin.lower()})" for pin in SINKS]
    lines += [f"let {pin.lower()} = i(v{pin.lower()})" for pin in SOURCES]
    lines += [f"print {' '.join(OUTPUTS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def command_inputs(environ, files=()):
    """Return the header, netlist and run folder that sign-off gives a command bench.

    Raises MeasurementError when a variable is unset or one of them, or of files, is missing.
    """
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
    if absent := [name for name in needed if not environ.get(name)]:
        raise MeasurementError(f"{', '.join(absent)} not set")
    header, netlist, folder = (Path(environ[name]).resolve() for name in needed[:3])
    if absent := [str(path) for path in (header, netlist, folder, *files) if not path.exists()]:
        raise MeasurementError(f"missing {', '.join(absent)}")
    return header, netlist, folder


def first_failure(text):
    return next((line.strip() for line in text.splitlines() if FAILURE.search(line)), None)


def run_logged(argv, folder, name, seconds, runner=subprocess.run):
    """Run argv in folder, its output in name.log and its messages in name.err, and return both.

    Raises MeasurementError when the program is missing, runs past seconds, exits non-zero or
    prints a line that FAILURE matches.
    """
    folder = Path(folder)
    log_path, messages_path = folder / f"{name}.log", folder / f"{name}.err"
    with open(log_path, "w") as log, open(messages_path, "w") as messages:
        try:
            done = runner(argv, cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=messages,
                          timeout=seconds)
        except FileNotFoundError:
            raise MeasurementError(f"{argv[0]} is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{argv[0]} ran past {seconds} s, see {log_path}") from None
    text = log_path.read_text(errors="replace") + "\n" + messages_path.read_text(errors="replace")
    if done.returncode != 0:
        cause = first_failure(text)
        cause = f" after '{cause}'" if cause else ""
        raise MeasurementError(f"{argv[0]} exited with {done.returncode}{cause}, see {log_path}")
    if failure := first_failure(text):
        raise MeasurementError(f"{argv[0]} reported '{failure}', see {log_path}")
    return text


def read_values(text, names):
    """Return the named numbers printed once each in an ngspice log."""
    found = {}
    for match in VALUE.finditer(text):
        found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in names:
        printed = found.get(name.lower(), [])
        if len(printed) != 1:
            raise MeasurementError(f"{name} was printed {len(printed)} times, not once")
        try:
            value = float(printed[0])
        except ValueError:
            raise MeasurementError(f"{name} reads '{printed[0]}', which is no number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        values[name] = value
    return values


def read_currents(text):
    """Return the eight output currents printed in an ngspice log."""
    if failure := first_failure(text):
        raise MeasurementError(f"ngspice reported '{failure}'")
    currents = read_values(text, OUTPUTS)
    for name, value in currents.items():
        if not LOWEST_A <= value <= HIGHEST_A:
            raise MeasurementError(f"{name} is {value:g} A, outside {LOWEST_A:g} to {HIGHEST_A:g} A")
    return currents


class Simulator:
    def __init__(self, folder, netlist, includes, runner=subprocess.run, progress=None):
        self.folder = Path(folder)
        self.netlist = Path(netlist)
        self.includes = [Path(path) for path in includes]
        self.runner = runner
        self.progress = progress or (lambda text: None)

    def currents(self, name, header, code, where):
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck(f"wattle-bias trim, code {code} at {where}", header, self.netlist,
                                  self.includes, code))
        text = run_logged(["ngspice", "-b", deck_path.name], self.folder, name, NGSPICE_SECONDS, self.runner)
        try:
            currents = read_currents(text)
        except MeasurementError as failure:
            raise MeasurementError(f"{failure} in {self.folder / name}.log") from None
        if "Transient op finished" in text:
            self.progress(f"note: {name} converged only through the transient fallback")
        return currents


def production_trim(simulator, header, say):
    """Return the trim that the production search picks with the corner's process at the tester's point."""
    search_header = simulator.folder / "search_header.spice"
    search_header.write_text(header_at(Path(header).read_text(), SEARCH_TEMP, SEARCH_VDD))
    where = f"{SEARCH_TEMP} C, {SEARCH_VDD:g} V"
    say(f"search at {where}")
    trim = search.find_code(
        lambda code: simulator.currents(f"search_code{code:02d}", search_header, code, where)["isnk0"], say)
    say(f"code {trim.code} kept, ISNK0 {trim.current * 1e6:.4f} uA")
    return trim


def record(path, corner, trim):
    before = trim.measured[search.MID_CODE]
    line = (f"corner={corner} code={trim.code} isnk0_before_ua={before * 1e6:.4f} "
            f"isnk0_after_ua={trim.current * 1e6:.4f}\n")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as stream:
        stream.write(line)


def main(argv=None, environ=None, runner=subprocess.run):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Trim wattle-bias and judge the outputs.")
    parser.add_argument("--include", action="append", metavar="FILE",
                        help="a file that defines the top cell (default: the core and the top under spice/)")
    arguments = parser.parse_args(argv)
    corner = environ.get("SIGNOFF_CORNER", "unnamed")

    def say(text):
        print(f"trim {corner}: {text}", file=sys.stderr, flush=True)

    # Check the inputs
    includes = [Path(path).resolve() for path in arguments.include or TOP_FILES]
    try:
        header, netlist, folder = command_inputs(environ, includes)
    except MeasurementError as failure:
        say(f"failed, {failure}")
        return 2

    try:
        # Search at the tester's point
        (folder / ".spiceinit").write_text(spiceinit(environ["PDK_ROOT"]))
        simulator = Simulator(folder, netlist, includes, runner, say)
        trim = production_trim(simulator, header, say)

        # Judge every output at the row's point
        where = f"{environ.get('SIGNOFF_TEMP', '?')} C, {environ.get('SIGNOFF_VDD', '?')} V"
        currents = simulator.currents(f"final_code{trim.code:02d}", header, trim.code, where)
        for name, value in currents.items():
            say(f"{name.upper()} {value * 1e6:.4f} uA at {where}")
        error = search.worst_error_pct(currents.values())

        if environ.get("TRIM_RECORD"):
            record(environ["TRIM_RECORD"], corner, trim)
    except (MeasurementError, ValueError, OSError) as failure:
        say(f"failed, {failure}")
        return 1

    print(f"err_pct = {error:.4f}")
    print(f"code = {trim.code}", flush=True)
    return 0

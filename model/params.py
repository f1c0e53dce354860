# Model parameters from block runs

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from trim.bench import MeasurementError, read_values, run_logged, spiceinit

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model/wattle_bias.va"
CORE = ROOT / "spice/wattle_core.sp"
MODULE = "wattle_bias_model"

VREF_V = 1.2
CODE = 16
FIXED_UNITS = 46
TNOM = 27
TEMPERATURES = (-40, 27, 105)
SUPPLY_ENDS = (2.7, 3.6)
DRAIN_DROP_V = 1.1
SWEEP_TOP_V = 2.6
SWEEP_STEP_V = 0.005
EARLY_POINTS_V = (0.8, 2.5)
KNEE_RATIO = 0.99
WAKE_DISTANCE_V = 1.5
WAKE_EDGE_S = 0.1e-6
WAKE_STOP_S = 6e-6
WAKE_STEP_S = 5e-9
WAKE_TOLERANCE = 0.01
NGSPICE_SECONDS = 900

# Typical-corner values, the defaults of wattle_bias.va, for benches that run without a corner
TYPICAL = {
    "r_unit": 3.8767e3, "tc1": 133.11e-6, "tc2": 0.3890e-6, "tnom": TNOM,
    "k_snk": 1.00005, "k_src": 1.0, "va_snk": 4696.0, "va_src": 1.38e5, "v_half": 1.65,
    "knee_snk": 0.389, "knee_src": 0.315, "line": 1.99e-4, "vdd_ref": 3.3, "tau_wake": 0.347e-6,
}



# Corner header

def corner_point(header_text):
    """Return the temperature and supply that a corner header sets."""
    temps = re.findall(r"(?mi)^\s*\.temp\s+(\S+)\s*$", header_text)
    supplies = re.findall(r"(?mi)^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", header_text)
    if len(temps) != 1 or len(supplies) != 1:
        raise MeasurementError("the header needs exactly one .temp line and one .param vdd line")
    try:
        return float(temps[0]), float(supplies[0])
    except ValueError:
        raise MeasurementError(f"the header sets temperature '{temps[0]}' and supply '{supplies[0]}'") from None


def header_at(header_text, temp, vdd):
    corner_point(header_text)
    text = re.sub(r"(?mi)^\s*\.temp\s+\S+\s*$", f".temp {temp:g}", header_text)
    text = re.sub(r"(?mi)^\s*\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    return f"* moved to {temp:g} C, {vdd:g} V for the model's block runs\n{text}"


# Simulation

def simulate(folder, name, text, runner=subprocess.run, tables=()):
    """Run one deck in folder and return its log and messages.

    The data files that the deck writes are removed first, so that a run that
    fails to write them can't leave an older copy to be read.
    """
    folder = Path(folder)
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    return run_logged(["ngspice", "-b", deck_path.name], folder, name, NGSPICE_SECONDS, runner)


def read_table(path, columns):
    """Return the columns of an ngspice wrdata file with one scale and a row of names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no data file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != [name.lower() for name in columns]:
        raise MeasurementError(f"{path} does not start with the columns {' '.join(columns)}")
    try:
        rows = [[float(field) for field in line] for line in lines[1:]]
    except ValueError:
        raise MeasurementError(f"{path} holds a field that is no number") from None
    if len(rows) < 2 or any(len(row) != len(columns) for row in rows):
        raise MeasurementError(f"{path} has too few rows or a short row")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return [list(column) for column in zip(*rows)]


# Measurements

def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1 and x1 > x0:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise MeasurementError(f"{x:g} lies outside the swept {pairs[0][0]:g} to {pairs[-1][0]:g}")


def ladder_fit(currents, vref=VREF_V, units=FIXED_UNITS + CODE, tnom=TNOM):
    """Return r_unit, tc1 and tc2 from the reference current at three temperatures."""
    if tnom not in currents or len(currents) != 3:
        raise MeasurementError(f"the ladder fit needs three temperatures, {tnom} C among them")
    if any(not current > 0 for current in currents.values()):
        raise MeasurementError("a reference current is not positive")
    (t1, i1), (t2, i2) = [(temp - tnom, current) for temp, current in sorted(currents.items()) if temp != tnom]
    ratio1, ratio2 = currents[tnom] / i1 - 1, currents[tnom] / i2 - 1
    tc2 = (ratio1 / t1 - ratio2 / t2) / (t1 - t2)
    tc1 = ratio1 / t1 - tc2 * t1
    return vref / (units * currents[tnom]), tc1, tc2


def line_slope(low, high, vdd_low, vdd_high, reference):
    """Return the relative change of current per volt of supply."""
    if not reference > 0 or vdd_high <= vdd_low:
        raise MeasurementError("the line term needs a positive current and two supplies")
    return (high - low) / (vdd_high - vdd_low) / reference


def cascode_fit(distances, currents, iref, v_half):
    """Return the mirror ratio, early voltage and 1 % knee of one output.

    distances are the output's distance from the rail it serves, currents
    its current out of or into that pin (positive), iref the reference.
    """
    current_half = interpolate(distances, currents, v_half)
    low, high = (interpolate(distances, currents, point) for point in EARLY_POINTS_V)
    if not current_half > 0 or not iref > 0:
        raise MeasurementError("the output or reference current is not positive")
    slope = (high - low) / (EARLY_POINTS_V[1] - EARLY_POINTS_V[0])
    if slope == 0:
        raise MeasurementError("the output current is exactly flat, so no early voltage is defined")
    early = current_half / slope

    # walk down from half supply to the first point 1 % under the early-voltage line
    pairs = sorted((distance, current) for distance, current in zip(distances, currents) if distance <= v_half)
    ratios = [(distance, current / (current_half * (1 + (distance - v_half) / early))) for distance, current in pairs]
    for (d0, r0), (d1, r1) in zip(reversed(ratios[:-1]), reversed(ratios[1:])):
        if r0 < KNEE_RATIO <= r1:
            knee = d0 + (d1 - d0) * (KNEE_RATIO - r0) / (r1 - r0)
            break
    else:
        raise MeasurementError("the output never fell 1 % under its line in the sweep")
    return current_half / iref, early, knee


def settle_time(times, currents, start, tolerance=WAKE_TOLERANCE):
    """Return the time from start until the current last lies outside tolerance of its final value."""
    if len(times) != len(currents) or len(times) < 10:
        raise MeasurementError("the wake record is too short")
    tail = [current for time, current in zip(times, currents) if time >= times[-1] - 0.1 * (times[-1] - start)]
    final = sum(tail) / len(tail)
    if not final > 0:
        raise MeasurementError("the output never woke")
    last = start
    for time, current in zip(times, currents):
        if time >= start and abs(current / final - 1) > tolerance:
            last = time
    if last >= times[-1] - 0.1 * (times[-1] - start):
        raise MeasurementError("the output had not settled by the end of the wake record")
    return last - start


# Block decks

def _drive(name, node, level, ohms="1k"):
    return [f"V{name} {name}_drive 0 {level}", f"R{name} {name}_drive {node} {ohms}"]


def _trim_pins():
    lines = []
    for bit in range(5):
        lines += _drive(f"t{bit}", f"T{bit}", "{vdd}" if CODE >> bit & 1 else "0")
    return lines


def _reference():
    return [f"Vvref vref_drive 0 {VREF_V}", "Rvref vref_drive VREF 20k", "Cvref VREF 0 1p"]


def vi_deck(title, header, netlist):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += ["* supplies and enables at the shifter levels", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    lines += _drive("enh", "EN_H", "{vdd}") + _drive("enb", "ENB_H", "0")
    lines += ["", "* reference and trim code"] + _reference() + _trim_pins()
    lines += ["", "* pass drain held where the PMOS reference diode puts it",
              f"Vdrain VDD IREF {DRAIN_DROP_V}"]
    lines += ["", "XBM VBA EN_H ENB_H VDD VSS bm_bias",
              "XAMP VREF VR G SETTLED VBA ENB_H VDD VSS vi_amp",
              "* the filter's hold timer, which the amplifier discharges once the loop holds VR",
              "Rsettled VDD SETTLED 100Meg",
              "XLAD G VR IREF T0 T1 T2 T3 T4 EN_H ENB_H VDD VSS vi_ladder"]
    lines += ["", ".control", "set num_threads=1", "set numdgt=10", "op",
              "let ir = i(vdrain)", "print ir", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_deck(title, header, netlist, iref):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += ["* supplies and enables at the shifter levels", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    lines += _drive("enh", "EN_H", "{vdd}") + _drive("enb", "ENB_H", "0") + _drive("kick", "KICK", "0")
    lines += ["", "* measured reference current, drawn out of VBP as the pass device does",
              f"Iref VBP 0 {iref:.10g}"]
    lines += ["", "* outputs held by their distance from the rail they serve"]
    lines += [f"VK{index} ISNK{index} VSS {{vdd/2}}" for index in range(4)]
    lines += [f"VS{index} VDD ISRC{index} {{vdd/2}}" for index in range(4)]
    lines += ["", "* the gate-line filter settled, its bias diode drawing from VBP as in the macro",
              "Vsettled SETTLED VSS 0",
              "XFIL VBP VBPF SETTLED VDD VBN EN_H VDD VSS gate_filter",
              "XCAS VBP VBN VBPC VBNC KICK EN_H ENB_H VDD VSS casc_bias",
              "XDIST VBP VBPF VBN VBPC VBNC ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ISNK3 EN_H ENB_H VDD VSS dist"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    for pin, source, table in (("ISNK0", "vk0", "mirror_sink.txt"), ("ISRC0", "vs0", "mirror_source.txt")):
        lines += [f"* sweep {pin} towards its rail",
                  f"dc {source} {SWEEP_TOP_V} 0 -{SWEEP_STEP_V}",
                  f"let current = -i({source})",
                  f"wrdata {table} current"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_deck(title, header, netlist):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{CORE}"', ""]
    lines += ["* supplies", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    lines += ["", "* enable at the shifter output, asleep at the operating point",
              f"Veni eni_drive 0 PWL(0 0 {WAKE_EDGE_S:g} 0 {WAKE_EDGE_S + 2e-9:g} {{vdd}})",
              "Reni eni_drive ENI 1k"]
    lines += ["", "* reference and trim code"] + _reference() + _trim_pins()
    lines += ["", f"* outputs held {WAKE_DISTANCE_V} V from the rail they serve"]
    lines += [f"VK{index} ISNK{index} VSS {WAKE_DISTANCE_V}" for index in range(4)]
    lines += [f"VS{index} VDD ISRC{index} {WAKE_DISTANCE_V}" for index in range(4)]
    lines += ["", "XPWR ENI EN_H ENB_H KICK VDD VSS pwr_ctl",
              "XCORE VREF EN_H ENB_H KICK T0 T1 T2 T3 T4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 "
              "VDD VSS wattle_core"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {WAKE_STEP_S:g} {WAKE_STOP_S:g} 0 {WAKE_STEP_S:g}",
              "linearize",
              "let sink = -i(vk0)", "let source = -i(vs0)", "wrdata wake.txt sink source", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Extraction

def _label(temp, vdd):
    return f"{temp:g}C_{vdd:g}V".replace("-", "m").replace(".", "p")


def extract(header, netlist, workdir, progress=None, runner=subprocess.run, pdk_root=None):
    """Return the model's parameters from block runs at the corner of header."""
    header, netlist, workdir = Path(header).resolve(), Path(netlist).resolve(), Path(workdir).resolve()
    say = progress or (lambda text: None)
    for path in (header, netlist, CORE):
        if not path.is_file():
            raise MeasurementError(f"missing {path}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit(pdk_root))
    header_text = header.read_text()
    temp, vdd = corner_point(header_text)

    # reference current of the V-to-I path at each temperature and supply end
    points = sorted({(other, vdd) for other in TEMPERATURES} | {(temp, end) for end in SUPPLY_ENDS} | {(temp, vdd)})
    currents = {}
    for point_temp, point_vdd in points:
        name = f"vi_{_label(point_temp, point_vdd)}"
        moved = workdir / f"{name}_header.spice"
        moved.write_text(header_at(header_text, point_temp, point_vdd))
        title = f"wattle-bias model, V-to-I path at {point_temp:g} C, {point_vdd:g} V"
        log = simulate(workdir, name, vi_deck(title, moved, netlist), runner)
        currents[point_temp, point_vdd] = read_values(log, ["ir"])["ir"]
        if not currents[point_temp, point_vdd] > 0:
            raise MeasurementError(f"{name} gave a reference current of {currents[point_temp, point_vdd]:g} A")
        say(f"I_R {currents[point_temp, point_vdd] * 1e6:.4f} uA at {point_temp:g} C, {point_vdd:g} V")
    r_unit, tc1, tc2 = ladder_fit({other: currents[other, vdd] for other in TEMPERATURES})
    iref = currents[temp, vdd]
    line = line_slope(currents[temp, SUPPLY_ENDS[0]], currents[temp, SUPPLY_ENDS[1]], *SUPPLY_ENDS, iref)

    # one sink and one source of dist, fed the measured reference
    title = f"wattle-bias model, dist and casc_bias at {temp:g} C, {vdd:g} V"
    tables = {"snk": "mirror_sink.txt", "src": "mirror_source.txt"}
    simulate(workdir, "mirror", mirror_deck(title, header, netlist, iref), runner, tables.values())
    v_half = vdd / 2
    mirrors = {}
    for side, table in tables.items():
        mirrors[side] = cascode_fit(*read_table(workdir / table, ["v-sweep", "current"]), iref, v_half)
        say("{} k {:.6f}, V_A {:.4g} V, knee {:.3f} V".format(side, *mirrors[side]))

    # first-order wake that settles within 1 % as late as the slower output
    title = f"wattle-bias model, core wake at {temp:g} C, {vdd:g} V"
    simulate(workdir, "wake", wake_deck(title, header, netlist), runner, ("wake.txt",))
    times, sink, source = read_table(workdir / "wake.txt", ["time", "sink", "source"])
    settle = max(settle_time(times, sink, WAKE_EDGE_S), settle_time(times, source, WAKE_EDGE_S))
    say(f"core wake to 1 % in {settle * 1e6:.3f} us")

    return {
        "r_unit": r_unit, "tc1": tc1, "tc2": tc2, "tnom": TNOM,
        "k_snk": mirrors["snk"][0], "k_src": mirrors["src"][0],
        "va_snk": mirrors["snk"][1], "va_src": mirrors["src"][1], "v_half": v_half,
        "knee_snk": mirrors["snk"][2], "knee_src": mirrors["src"][2], "line": line, "vdd_ref": vdd,
        "tau_wake": settle / math.log(1 / WAKE_TOLERANCE),
    }


def reference_current(parameters, temp, code=CODE, vref=VREF_V):
    """Return I_R as the model computes it."""
    dt = temp - parameters["tnom"]
    units = FIXED_UNITS + code
    return vref / (units * parameters["r_unit"] * (1 + parameters["tc1"] * dt + parameters["tc2"] * dt * dt))


def model_card(parameters, name="wattle_bias"):
    """Return the .model line of the compiled model with these parameters."""
    unknown = sorted(set(parameters) - set(TYPICAL))
    if unknown:
        raise ValueError(f"the model has no parameter {', '.join(unknown)}")
    values = " ".join(f"{key}={parameters[key]:.10g}" for key in TYPICAL if key in parameters)
    return f".model {name} {MODULE} {values}"


def compile_model(folder):
    """Compile wattle_bias.va into folder and return the .osdi path."""
    if not shutil.which("openvaf"):
        raise MeasurementError("openvaf is not on the PATH")
    target = Path(folder).resolve() / "wattle_bias.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    if done.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE}: {done.stderr.strip()[-400:]}")
    return target

# Sequencer in the loop bench

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from logic.bench import header_point, number
from logic.checks import MeasurementError, average
from logic.checks import read_columns as read_table
from trim.bench import command_inputs, run_logged, spiceinit

CODE = 16
SUPERVISOR_V = 2.5
TOLERANCE = 0.01
LOWEST_A = 1e-6
HIGHEST_A = 20e-6
SWEEP_BOTTOM_V = 1.0
SWEEP_STEP_V = 0.01
NGSPICE_SECONDS = 1800
IVERILOG_SECONDS = 120

CLOCK_PERIOD = 20e-9
CLOCK_EDGE = 1e-9
CLOCK_OHM = 100
LOGIC_EDGE = 2e-9
SUPERVISOR_EDGE = 20e-9
# EN or RST_N to READY through the routed sequencer is 0.94 ns at the slow Liberty corner
CELL_DELAY = 1e-9
# two synchroniser stages and the 256-cycle count
COUNT_CYCLES = 258
CLOCK_LAG = 0.2e-6
CLOCK_TAIL = 0.5e-6
AWAKE_LOAD_F = 20e-15
DIP_POINTS = 20

TOP_FILES = ("spice/wattle_core.sp", "spice/wattle_bias.sp")
LOADS = "benches/loads.inc"
RTL = "rtl/wattle_seq.sv"
TOP_CELL = "wattle_bias"
SEQUENCER = "wattle_seq"
PORTS = ("VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
         "ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE").split()
OUTPUTS = ("ISNK0", "ISNK1", "ISNK2", "ISNK3", "ISRC0", "ISRC1", "ISRC2", "ISRC3")
CURRENTS = tuple(name.lower() for name in OUTPUTS)
WAVES = ("v(vdd)", "v(vddd)", "v(en)", "v(rst_n)", "v(awake)", "v(ready)") + CURRENTS
LOGIC_INPUTS = ("CLK", "RST_N", "EN", "AWAKE")
TRANSIENT_FILE = "seqloop_tran.txt"
SWEEP_FILE = "seqloop_sweep.txt"


@dataclass(frozen=True)
class Schedule:
    """Event times of the one transient, in seconds."""
    vdd: float
    supervisor_v: float = SUPERVISOR_V

    # READY comes due 5.16 us after VDD passes the supervisor, still on this ramp at typical and fast.
    ramp: float = 50e-6
    reference_from: float = 60e-6
    sleep: float = 65e-6
    wake: float = 85e-6
    brownout: float = 100e-6
    edge: float = 100e-6
    bottom_v: float = 1.0
    bottom_hold: float = 20e-6
    settle: float = 20e-6

    # VDDD dip with VDD good and EN and RST_N high, after the brown-out's return
    dip_v: float = 0.6
    dip_edge: float = 1e-6
    dip_hold: float = 5e-6
    dip_settle: float = 10e-6

    @property
    def bottom(self):
        return self.brownout + self.edge

    @property
    def rise(self):
        return self.bottom + self.bottom_hold

    @property
    def back(self):
        return self.rise + self.edge

    @property
    def dip(self):
        return self.back + self.settle

    @property
    def dip_bottom(self):
        return self.dip + self.dip_edge

    @property
    def dip_rise(self):
        return self.dip_bottom + self.dip_hold

    @property
    def dip_back(self):
        return self.dip_rise + self.dip_edge

    @property
    def stop(self):
        return self.dip_back + self.dip_settle

    def releases(self):
        """Times from which the sequencer may leave its clear: the supervisor on both ramps up, the wake,
        and VDDD back from its dip."""
        powerup = self.ramp * self.supervisor_v / self.vdd
        back = self.rise + self.edge * (self.supervisor_v - self.bottom_v) / (self.vdd - self.bottom_v)
        return [powerup, self.wake, back, self.dip_back]

    def clock_windows(self):
        """CLK runs from a little after each release until READY is due, in whole cycles from a low phase."""
        # Stop CLK wherever the sequencer is held clear or READY is already high, because a clock cycle
        # costs about 23 time points of the whole macro. A late clock only delays READY, and a READY
        # that never rises fails the run. No edge comes before the release, so that a clear that waits
        # for CLK is seen.
        cycles = COUNT_CYCLES + math.ceil(CLOCK_TAIL / CLOCK_PERIOD)
        windows = []
        for release in self.releases():
            start = math.ceil((release + CLOCK_LAG) / CLOCK_PERIOD) * CLOCK_PERIOD
            windows.append((start, start + cycles * CLOCK_PERIOD))
        return windows


# Deck text

def supply_pwl(schedule):
    points = [(0, 0), (schedule.ramp, schedule.vdd), (schedule.brownout, schedule.vdd),
              (schedule.bottom, schedule.bottom_v), (schedule.rise, schedule.bottom_v),
              (schedule.back, schedule.vdd)]
    return "PWL(" + " ".join(f"{number(time)} {number(level)}" for time, level in points) + ")"


def logic_supply_pwl(schedule, vddd):
    # Put a point every 50 ns on both ramps. The shifters' VDDD-good gates trip on the way down, and
    # the longer steps that the solver took there stopped a slow-corner run with 'timestep too small'.
    points = [(0, vddd)]
    for start, end, high, low in ((schedule.dip, schedule.dip_bottom, vddd, schedule.dip_v),
                                  (schedule.dip_rise, schedule.dip_back, schedule.dip_v, vddd)):
        points += [(start + (end - start) * step / DIP_POINTS, high + (low - high) * step / DIP_POINTS)
                   for step in range(DIP_POINTS + 1)]
    return "PWL(" + " ".join(f"{number(time)} {number(level)}" for time, level in points) + ")"


def enable_pwl(schedule, vddd):
    points = [(0, vddd), (schedule.sleep, vddd), (schedule.sleep + LOGIC_EDGE, 0), (schedule.wake, 0),
              (schedule.wake + LOGIC_EDGE, vddd)]
    return "PWL(" + " ".join(f"{number(time)} {number(level)}" for time, level in points) + ")"


def clock_lines(schedule, vddd):
    """One pulse train a window, in series, so that CLK rests low and sets no breakpoints between windows."""
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    windows = schedule.clock_windows()
    lines, lower = [], "0"
    for index, (start, end) in enumerate(windows):
        upper = "clk_src" if index == len(windows) - 1 else f"clk_part{index}"
        cycles = round((end - start) / CLOCK_PERIOD)
        lines.append(f"VCLK{index} {upper} {lower} PULSE(0 {number(vddd)} {number(start)} {number(CLOCK_EDGE)} "
                     f"{number(CLOCK_EDGE)} {number(width)} {number(CLOCK_PERIOD)} {cycles})")
        lower = upper

    # Leave CLK without a capacitor: the bridge has no input load, and a capacitor there more than
    # doubles the time points of every clock cycle through the truncation error check.
    lines.append(f"RCLK clk_src CLK {CLOCK_OHM}")
    return lines


def common_lines(title, header, netlist, includes, loads):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in includes]
    lines += [f'.include "{loads}"']

    lines += ["", f"X1 {' '.join(PORTS)} {TOP_CELL}"]

    lines += ["", "* reference", "VREFS vref_src 0 1.2", "RREF vref_src VREF 20k", "CREF VREF 0 1p"]

    lines += ["", "* trim pins at the mid code"]
    for bit in range(5):
        level = "{vddd}" if CODE >> bit & 1 else "0"
        lines += [f"VTR{bit} trim_src{bit} 0 {level}", f"RTR{bit} trim_src{bit} TRIM{bit} 1k"]
    return lines


def transient_deck(header, netlist, includes, loads, program, schedule, vddd):
    lines = common_lines(f"wattle-bias with its sequencer, power-up, sleep, wake, brown-out to "
                         f"{number(schedule.bottom_v)} V and VDDD dip to {number(schedule.dip_v)} V",
                         header, netlist, includes, loads)

    lines += ["", "* supplies, the next stages on VDD", f"VDD VDD 0 {supply_pwl(schedule)}", "VLOAD VLOAD VDD 0",
              f"VDDD VDDD 0 {logic_supply_pwl(schedule, vddd)}", "VSS VSS 0 0"]

    lines += ["", "* enable, shared by the macro and the sequencer", f"VENS en_src 0 {enable_pwl(schedule, vddd)}",
              "REN en_src EN 1k"]

    lines += ["", "* clock at 50 MHz in its windows"] + clock_lines(schedule, vddd)

    # A comparator without hysteresis or reset time-out is the supervisor that releases RST_N earliest.
    threshold = number(schedule.supervisor_v)
    lines += ["", f"* supply supervisor, RST_N low below {threshold} V",
              "ASUP [VDD] [supply_good] supervisor_sense",
              f".model supervisor_sense adc_bridge(in_low={threshold} in_high={threshold})",
              "ARST [supply_good] [rst_src] supervisor_drive",
              f".model supervisor_drive dac_bridge(out_low=0 out_high={number(vddd)} out_undef=0 "
              f"t_rise={number(SUPERVISOR_EDGE)} t_fall={number(SUPERVISOR_EDGE)})",
              "RRST rst_src RST_N 1k", "CRST RST_N 0 50f"]

    # ngspice lower-cases the model line, so the program is named relative to the run folder.
    if program != program.lower() or "/" in program:
        raise ValueError(f"the sequencer program '{program}' must be a lower-case name in the run folder")
    lines += ["", "* AWAKE into the sequencer's pin and its wire", f"CAWAKE AWAKE 0 {number(AWAKE_LOAD_F)}"]

    # Scale every input to the corner's VDDD, so that the bridge reads it against half of the dipping
    # VDDD as the sequencer's own cells would. An AWAKE that follows VDDD down is still high.
    seen = [f"{pin.lower()}_seen" for pin in LOGIC_INPUTS]
    digital = [f"{pin.lower()}_d" for pin in LOGIC_INPUTS]
    lines += ["", "* sequencer inputs against half of VDDD"]
    lines += [f"B{pin} {node} 0 V = v({pin}) * {number(vddd)} / max(v(VDDD), 0.1)"
              for pin, node in zip(LOGIC_INPUTS, seen)]
    lines += ["", "* sequencer in Icarus, ports in module order",
              f"ALOGIC [{' '.join(seen)}] [{' '.join(digital)}] logic_in",
              f".model logic_in adc_bridge(in_low={number(vddd / 2)} in_high={number(vddd / 2)} "
              "rise_delay=1e-11 fall_delay=1e-11)",
              f"ASEQ [{' '.join(digital)}] [ready_d] sequencer",
              f'.model sequencer d_cosim simulation="ivlng" sim_args=["{program}"] delay={number(CELL_DELAY)}',
              "AREADY [ready_d] [READY] logic_out",
              f".model logic_out dac_bridge(out_low=0 out_high={number(vddd)} out_undef={number(vddd)} "
              f"t_rise={number(CELL_DELAY)} t_fall={number(CELL_DELAY)})",
              "CREADY READY 0 10f"]

    # KLU only picks the linear solver, and cuts the run time by a fifth on this netlist.
    lines += ["", ".option klu"]

    saved = ["vdd", "vddd", "en", "rst_n", "awake", "ready"]
    saved += [f"v{kind}{index}#branch" for kind in "ks" for index in range(4)]
    saved += [f"@c{kind}{index}[i]" for kind in "ks" for index in range(4)]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved),
              f"tran 10n {number(schedule.stop)} 0 100n"]

    # Read each pin's own current, because the load capacitor carries C dV/dt while VDD moves.
    lines += [f"let isnk{index} = i(vk{index}) - @ck{index}[i]" for index in range(4)]
    lines += [f"let isrc{index} = i(vs{index}) + @cs{index}[i]" for index in range(4)]
    lines += [f"wrdata {TRANSIENT_FILE} {' '.join(WAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, includes, loads, vdd):
    lines = common_lines(f"wattle-bias supply swept down from {number(vdd)} V", header, netlist, includes, loads)

    lines += ["", "* supplies, the next stages on VDD, awake", "VDD VDD 0 {vdd}", "VLOAD VLOAD VDD 0",
              "VDDD VDDD 0 {vddd}", "VSS VSS 0 0", "REN VDDD EN 1k"]

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc VDD {number(vdd)} {number(SWEEP_BOTTOM_V)} {number(-SWEEP_STEP_V)}"]
    lines += [f"let isnk{index} = i(vk{index})" for index in range(4)]
    lines += [f"let isrc{index} = i(vs{index})" for index in range(4)]
    lines += [f"wrdata {SWEEP_FILE} {' '.join(CURRENTS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Waveform files

# Intervals on sampled waveforms

def above(times, values, level):
    """Stretches where a piecewise-linear waveform lies above a level, with interpolated crossings."""
    stretches, start = [], times[0] if values[0] > level else None
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before > level) == (after > level):
            continue
        t0, t1 = times[index - 1], times[index]
        crossing = t0 + (level - before) * (t1 - t0) / (after - before)
        if after > level:
            start = crossing
        else:
            stretches.append((start, crossing))
            start = None
    if start is not None:
        stretches.append((start, times[-1]))
    return stretches


def union(stretches):
    merged = []
    for start, end in sorted(stretches):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def intersect(first, second):
    common = []
    for a_start, a_end in union(first):
        for b_start, b_end in union(second):
            start, end = max(a_start, b_start), min(a_end, b_end)
            if end > start:
                common.append((start, end))
    return union(common)


def total(stretches):
    return sum(end - start for start, end in union(stretches))


def clip(stretches, start, end):
    return intersect(stretches, [(start, end)])


def outside(times, values, reference, tolerance=TOLERANCE):
    """Stretches where a waveform is more than the tolerance away from its reference."""
    high = above(times, values, reference * (1 + tolerance))
    low = above(times, [-value for value in values], -reference * (1 - tolerance))
    return union(high + low)


# Figures from the transient

def references(table, schedule):
    """Each output's settled current at the corner's supply, before the sleep."""
    found = {}
    for name, output in zip(CURRENTS, OUTPUTS):
        value = average(table["scale"], table[name], schedule.reference_from, schedule.sleep)
        if not LOWEST_A <= value <= HIGHEST_A:
            raise MeasurementError(f"{output} settles at {value:g} A before the sleep, outside "
                                   f"{LOWEST_A:g} to {HIGHEST_A:g} A")
        found[name] = value
    return found


def any_outside(table, reference):
    return union([stretch for name in CURRENTS
                  for stretch in outside(table["scale"], table[name], reference[name])])


def first_edge(stretches, start, end, rising, what):
    """First start (rising) or end (falling) of a stretch inside [start, end)."""
    edges = [stretch[0] if rising else stretch[1] for stretch in stretches]
    found = [edge for edge in edges if start < edge < end]
    if not found:
        raise MeasurementError(f"{what} between {start * 1e6:g} and {end * 1e6:g} us")
    return min(found)


def settled_at(bad, start, end, what):
    """Time from which every output stays inside the tolerance until the end of the case."""
    inside = clip(bad, start, end)
    if inside and inside[-1][1] >= end:
        raise MeasurementError(f"an output is still outside {TOLERANCE:.0%} at {end * 1e6:g} us after {what}")
    return inside[-1][1] if inside else start


def measure(table, schedule, vddd):
    times = table["scale"]
    if times[0] > 0 or times[-1] < schedule.stop * 0.999:
        raise MeasurementError(f"the transient covers {times[0] * 1e6:g} to {times[-1] * 1e6:g} us, "
                               f"not 0 to {schedule.stop * 1e6:g} us")
    reference = references(table, schedule)
    bad = any_outside(table, reference)
    ready = above(times, table["v(ready)"], vddd / 2)
    enabled = above(times, table["v(en)"], vddd / 2)

    # READY vouches for the outputs only while EN is high. At the sleep edge READY and the outputs
    # fall together, and that overlap is the sleep margin, which no row judges.
    figures = {"ready_bad_us": total(intersect(intersect(ready, bad), enabled)) * 1e6}

    # Time AWAKE from EN at the wake, because the count starts from the later of the two
    en_rise = first_edge(enabled, schedule.sleep, schedule.brownout, True, "EN never rose at the wake")
    awake = above(times, table["v(awake)"], vddd / 2)
    awake_rise = first_edge(awake, schedule.sleep, schedule.brownout, True, "AWAKE never rose at the wake")
    figures["awake_lag_ns"] = (awake_rise - en_rise) * 1e9

    # A dip that leaves every output inside the tolerance has no sleep edge to judge, so it gives
    # no margins, and READY then stays high by right.
    dip_outside = clip(bad, schedule.dip, schedule.stop)
    figures["dip_outside_us"] = total(dip_outside) * 1e6

    # Judge the cases in time order. A rise counts from the last output settling, a fall to the first
    # output leaving.
    cases = [("powerup", True, 0.0, schedule.sleep, "the power-up"),
             ("sleep", False, schedule.sleep, schedule.wake, "the sleep"),
             ("wake", True, schedule.wake, schedule.brownout, "the wake"),
             ("brownout", False, schedule.brownout, schedule.rise, "the brown-out"),
             ("return", True, schedule.rise, schedule.dip, "the brown-out's return")]
    if dip_outside:
        cases += [("dip", False, schedule.dip, schedule.dip_back, "the VDDD dip"),
                  ("dip_return", True, schedule.dip, schedule.stop, "the VDDD dip's return")]
    for name, rising, start, end, what in cases:
        if rising:
            rise = first_edge(ready, start, end, True, f"READY never rose after {what}")
            margin = rise - settled_at(bad, start, end, what)
        else:
            fall = first_edge(ready, start, end, False, f"READY never fell in {what}")
            margin = first_edge(bad, start, end, True, f"no output left {TOLERANCE:.0%} in {what}") - fall
        figures[f"ready_margin_{name}_us"] = margin * 1e6
    return figures, reference


# Figures from the supply sweep

def lowest_working(table):
    """Lowest supply of a downward sweep down to which every output stayed within the tolerance."""
    supplies = table["scale"]
    if any(later >= earlier for earlier, later in zip(supplies, supplies[1:])):
        raise MeasurementError("the supply sweep does not fall monotonically")
    reference = {name: table[name][0] for name in CURRENTS}
    for name, value in reference.items():
        if not LOWEST_A <= value <= HIGHEST_A:
            raise MeasurementError(f"{name} is {value:g} A at {supplies[0]:g} V, outside "
                                   f"{LOWEST_A:g} to {HIGHEST_A:g} A")
    lowest = supplies[0]
    for index, supply in enumerate(supplies):
        if any(abs(table[name][index] / reference[name] - 1) > TOLERANCE for name in CURRENTS):
            break
        lowest = supply
    else:
        raise MeasurementError(f"every output held {TOLERANCE:.0%} down to {supplies[-1]:g} V, the sweep's end")
    return lowest


# Runs

def main(argv=None, environ=None, runner=subprocess.run, root=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m logic.seqloop",
                                     description="Run wattle-bias with its sequencer in the loop.")
    parser.add_argument("--supervisor-v", type=float, default=SUPERVISOR_V, metavar="VOLTS",
                        help=f"VDD below which the supervisor holds RST_N low (default {SUPERVISOR_V:g})")
    arguments = parser.parse_args(argv)
    corner = environ.get("SIGNOFF_CORNER", "unnamed")
    root = Path.cwd() if root is None else Path(root)

    def say(text):
        print(f"seqloop {corner}: {text}", file=sys.stderr, flush=True)

    # Check the inputs
    includes = [(root / path).resolve() for path in TOP_FILES]
    loads, rtl = (root / LOADS).resolve(), (root / RTL).resolve()
    try:
        header, netlist, folder = command_inputs(environ, (*includes, loads, rtl))
    except MeasurementError as failure:
        say(f"failed, {failure}")
        return 2

    try:
        _, vdd, vddd = header_point(header.read_text())
        if not SWEEP_BOTTOM_V < arguments.supervisor_v < vdd:
            raise MeasurementError(f"the supervisor threshold {arguments.supervisor_v:g} V is not between "
                                   f"{SWEEP_BOTTOM_V:g} V and the corner's {vdd:g} V")
        schedule = Schedule(vdd=vdd, supervisor_v=arguments.supervisor_v)
        (folder / ".spiceinit").write_text(spiceinit(environ["PDK_ROOT"]))

        # Compile the sequencer
        program = folder / f"{SEQUENCER}.vvp"
        program.unlink(missing_ok=True)
        say(f"compiling {RTL}")
        run_logged(["iverilog", "-g2012", "-s", SEQUENCER, "-o", str(program), str(rtl)], folder, "iverilog",
                   IVERILOG_SECONDS, runner)
        if not program.is_file():
            raise MeasurementError(f"iverilog wrote no {program}")

        # Sweep the supply down
        say(f"sweeping VDD from {vdd:g} V down to {SWEEP_BOTTOM_V:g} V")
        (folder / "seqloop_sweep.sp").write_text(sweep_deck(header, netlist, includes, loads, vdd))
        (folder / SWEEP_FILE).unlink(missing_ok=True)
        run_logged(["ngspice", "-b", "seqloop_sweep.sp"], folder, "seqloop_sweep", NGSPICE_SECONDS, runner)
        lowest = lowest_working(read_table(folder / SWEEP_FILE, CURRENTS))
        say(f"every output within {TOLERANCE:.0%} down to {lowest:g} V")

        # Run the transient
        say(f"power-up over {schedule.ramp * 1e6:g} us, wake at {schedule.wake * 1e6:g} us, brown-out from "
            f"{schedule.brownout * 1e6:g} us, VDDD dip from {schedule.dip * 1e6:g} us, stop at "
            f"{schedule.stop * 1e6:g} us")
        (folder / "seqloop_tran.sp").write_text(
            transient_deck(header, netlist, includes, loads, program.name, schedule, vddd))
        (folder / TRANSIENT_FILE).unlink(missing_ok=True)
        run_logged(["ngspice", "-b", "seqloop_tran.sp"], folder, "seqloop_tran", NGSPICE_SECONDS, runner)
        figures, reference = measure(read_table(folder / TRANSIENT_FILE, WAVES), schedule, vddd)
        for name, output in zip(CURRENTS, OUTPUTS):
            say(f"{output} {reference[name] * 1e6:.4f} uA before the sleep")
    except (MeasurementError, OSError, ValueError) as failure:
        say(f"failed, {failure}")
        return 1

    print(f"supervisor_v = {schedule.supervisor_v:g}")
    print(f"vdd_working_min_v = {lowest:.3f}")
    print(f"supervisor_margin_v = {schedule.supervisor_v - lowest:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())

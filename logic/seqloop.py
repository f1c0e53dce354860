# Sequencer in the loop bench

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from logic.bench import header_point, number, pwl
from logic.checks import MeasurementError, average
from logic.checks import read_columns as read_table
from trim.bench import command_inputs, read_values, run_logged, spiceinit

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
# two synchroniser stages and the 256-cycle count
COUNT_CYCLES = 258
CLOCK_LAG = 0.2e-6
CLOCK_TAIL = 0.5e-6
AWAKE_LOAD_F = 20e-15
READY_LOAD_F = 30e-15
# below this VDDD a logic level is read against the floor instead, so that noise on a dead supply is low
LOGIC_FLOOR_V = 0.1
DIP_POINTS = 20

# The count flag leaves the sequencer as a flop's output would. READY's gate, the clear and their
# buffers are the routed netlist's cells in the kit's transistors on VDDD.
COUNT_DELAY = 0.1e-9
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Three sigma of the shifters' flip and of the VDDD-good gate's trip over 100 mismatch samples at
# every corner (vddd_good_trip). The guard cases move every trim shifter's flip up and the gate's
# trip down by that much, all at once, which narrows the gap between them from both sides.
FLIP_OFFSET_V = 0.019
GATE_OFFSET_V = -0.0095
TRIM_SHIFTERS = ("XLST0", "XLST1", "XLST2", "XLST3", "XLST4")
SHIFTER_PULLDOWNS = ("XPDB", "XPD")
GATE = "XGOOD"
GATE_STACK = ("XS1", "XS2", "XS3", "XS4", "XS5", "XS6", "XS7", "XS8")
GUARD_CODE = 31
# R = (46 + code) units, so each output goes as 1 / (46 + code); half a step at code 31
LADDER_UNITS = 46
CODE_TOLERANCE_PCT = 100 / (LADDER_UNITS + GUARD_CODE) / 2

TOP_FILES = ("spice/wattle_core.sp", "spice/wattle_bias.sp")
LOADS = "benches/loads.inc"
RTL = "rtl/wattle_seq.sv"
COUNT_WRAPPER = "logic/seqloop_count.sv"
TOP_CELL = "wattle_bias"
SEQUENCER = "seqloop_count"
PORTS = ("VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
         "ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE").split()
OUTPUTS = ("ISNK0", "ISNK1", "ISNK2", "ISNK3", "ISRC0", "ISRC1", "ISRC2", "ISRC3")
CURRENTS = tuple(name.lower() for name in OUTPUTS)
WAVES = ("v(vdd)", "v(vddd)", "v(en)", "v(rst_n)", "v(awake)", "v(ready)") + CURRENTS
TRANSIENT_FILE = "seqloop_tran.txt"
SWEEP_FILE = "seqloop_sweep.txt"
DROOP_FILE = "seqloop_droop.txt"
RETURN_FILE = "seqloop_return.txt"


@dataclass(frozen=True)
class Schedule:
    """Event times of the main transient, in seconds."""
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
        # Stop CLK wherever the sequencer is held clear or READY is already high, because a clock cycle
        # costs about 23 time points of the whole macro. A late clock only delays READY, and a READY
        # that never rises fails the run. No edge comes before the release, so that a clear that waits
        # for CLK is seen.
        return windows_after(self.releases())


def windows_after(releases, lag=CLOCK_LAG, lead=0.0):
    """CLK windows from a little after each release until READY is due, in whole cycles from a low phase."""
    cycles = COUNT_CYCLES + math.ceil((CLOCK_TAIL + lead) / CLOCK_PERIOD)
    windows = []
    for release in releases:
        start = math.ceil((release + lag - lead) / CLOCK_PERIOD) * CLOCK_PERIOD
        windows.append((start, start + cycles * CLOCK_PERIOD))
    return windows


@dataclass(frozen=True)
class Droop:
    """Event times of the slow VDDD droop, in seconds: power-up with EN high until READY, then VDDD
    falls from its level to 0.3 V over 1 ms with VDD good."""
    vdd: float
    vddd: float
    supervisor_v: float = SUPERVISOR_V
    ramp: float = 50e-6
    reference_from: float = 60e-6
    start: float = 70e-6
    span: float = 1e-3
    bottom_v: float = 0.3
    tail: float = 10e-6

    @property
    def stop(self):
        return self.start + self.span + self.tail

    def releases(self):
        return [self.ramp * self.supervisor_v / self.vdd]

    def clock_windows(self):
        return windows_after(self.releases())


@dataclass(frozen=True)
class Return:
    """Event times of VDDD's return, in seconds: VDD comes up with VDDD at 0 V, then VDDD ramps to its
    level over 1 ms with EN and every TRIM pin on it. wake is when the VDDD-good gate lets EN through,
    from a run of the gate alone."""
    vdd: float
    vddd: float
    wake: float
    supervisor_v: float = SUPERVISOR_V
    ramp: float = 50e-6
    start: float = 60e-6
    span: float = 1e-3
    lead: float = 1e-6
    settle: float = 5e-6
    reference_span: float = 1e-6

    def clock_windows(self):
        # Start CLK a little before the predicted wake, so that the count starts with AWAKE itself.
        return windows_after([self.wake], lag=0.0, lead=self.lead)

    @property
    def stop(self):
        return self.clock_windows()[-1][1] + self.settle


# Deck text

def supply_pwl(schedule):
    return pwl([(0, 0), (schedule.ramp, schedule.vdd), (schedule.brownout, schedule.vdd),
                (schedule.bottom, schedule.bottom_v), (schedule.rise, schedule.bottom_v),
                (schedule.back, schedule.vdd)])


def logic_supply_pwl(schedule, vddd):
    # Put a point every 50 ns on both ramps. The solver's longer steps there once stopped a slow-corner
    # run with 'timestep too small'.
    points = [(0, vddd)]
    for start, end, high, low in ((schedule.dip, schedule.dip_bottom, vddd, schedule.dip_v),
                                  (schedule.dip_rise, schedule.dip_back, schedule.dip_v, vddd)):
        points += [(start + (end - start) * step / DIP_POINTS, high + (low - high) * step / DIP_POINTS)
                   for step in range(DIP_POINTS + 1)]
    return pwl(points)


def enable_pwl(schedule, vddd):
    return pwl([(0, vddd), (schedule.sleep, vddd), (schedule.sleep + LOGIC_EDGE, 0), (schedule.wake, 0),
                (schedule.wake + LOGIC_EDGE, vddd)])


def clock_lines(windows, vddd):
    """One pulse train a window, in series, so that CLK rests low and sets no breakpoints between windows."""
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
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


def offset_lines(prefix):
    """alter lines that move every trim shifter's flip up and the VDDD-good gate's trip down."""
    lines = [f"alter @n.{prefix}{shifter}.{device}.nsg13_hv_nmos[delvto]={number(FLIP_OFFSET_V)}".lower()
             for shifter in TRIM_SHIFTERS for device in SHIFTER_PULLDOWNS]
    lines += [f"alter @n.{prefix}{GATE}.{device}.nsg13_hv_nmos[delvto]={number(GATE_OFFSET_V)}".lower()
              for device in GATE_STACK]
    return lines


def macro_lines(title, header, netlist, includes, loads, stdcells=None):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in (*includes, loads, stdcells) if path]
    lines += ["", f"X1 {' '.join(PORTS)} {TOP_CELL}"]
    lines += ["", "* reference", "VREFS vref_src 0 1.2", "RREF vref_src VREF 20k", "CREF VREF 0 1p"]
    return lines


def fixed_pins(code):
    lines = ["", f"* trim pins at code {code}"]
    for bit in range(5):
        level = "{vddd}" if code >> bit & 1 else "0"
        lines += [f"VTR{bit} trim_src{bit} 0 {level}", f"RTR{bit} trim_src{bit} TRIM{bit} 1k"]
    return lines


def pins_on_vddd(code):
    # The logic that drives EN and TRIM sits on VDDD, so the pins follow it down and up.
    lines = ["", f"* EN and the trim pins at code {code}, driven from VDDD"]
    lines += [f"RTR{bit} {'VDDD' if code >> bit & 1 else 'VSS'} TRIM{bit} 1k" for bit in range(5)]
    return lines + ["REN VDDD EN 1k"]


def supervisor_lines(supervisor_v, vddd):
    # A comparator without hysteresis or reset time-out is the supervisor that releases RST_N earliest.
    threshold = number(supervisor_v)
    return ["", f"* supply supervisor, RST_N low below {threshold} V",
            "ASUP [VDD] [supply_good] supervisor_sense",
            f".model supervisor_sense adc_bridge(in_low={threshold} in_high={threshold})",
            "ARST [supply_good] [rst_src] supervisor_drive",
            f".model supervisor_drive dac_bridge(out_low=0 out_high={number(vddd)} out_undef=0 "
            f"t_rise={number(SUPERVISOR_EDGE)} t_fall={number(SUPERVISOR_EDGE)})",
            "RRST rst_src RST_N 1k", "CRST RST_N 0 50f"]


def sequencer_lines(program, vddd):
    # ngspice lower-cases the model line, so the program is named relative to the run folder.
    if program != program.lower() or "/" in program:
        raise ValueError(f"the sequencer program '{program}' must be a lower-case name in the run folder")
    lines = ["", "* AWAKE into the sequencer's pin and its wire", f"CAWAKE AWAKE 0 {number(AWAKE_LOAD_F)}"]

    # These are the routed netlist's cells from the three inputs to READY: an input buffer each, the
    # AND of the clear, READY's AND with the count flag and the output buffer. The clear reaches the
    # flops through a buffer as well.
    lines += ["", "* READY gate of the routed sequencer, the kit's cells on VDDD",
              "XINRST rst_n_in RST_N VDDD VSS sg13g2_buf_1",
              "XINEN en_in EN VDDD VSS sg13g2_buf_1",
              "XINAWAKE awake_in AWAKE VDDD VSS sg13g2_buf_1",
              "XRUN run rst_n_in en_in awake_in VDDD VSS sg13g2_and3_1",
              "XRUNBUF run_flops run VDDD VSS sg13g2_buf_1",
              "XGATE ready_gate counted run VDDD VSS sg13g2_and2_1",
              "XOUT READY ready_gate VDDD VSS sg13g2_buf_1",
              f"CREADY READY 0 {number(READY_LOAD_F)}"]

    # Scale CLK and the clear to the corner's VDDD, so that the bridge reads them against half of the
    # moving VDDD as the sequencer's own cells would.
    lines += ["", "* sequencer inputs against half of VDDD",
              f"BCLK clk_seen 0 V = v(CLK) * {number(vddd)} / max(v(VDDD), {number(LOGIC_FLOOR_V)})",
              f"BRUN run_seen 0 V = v(run_flops) * {number(vddd)} / max(v(VDDD), {number(LOGIC_FLOOR_V)})",
              "ALOGIC [clk_seen run_seen] [clk_d run_d] logic_in",
              f".model logic_in adc_bridge(in_low={number(vddd / 2)} in_high={number(vddd / 2)} "
              "rise_delay=1e-11 fall_delay=1e-11)"]
    lines += ["", "* sequencer in Icarus, ports in module order, its count flag at the level of VDDD",
              "ASEQ [clk_d run_d] [counted_d] sequencer",
              f'.model sequencer d_cosim simulation="ivlng" sim_args=["{program}"] delay={number(COUNT_DELAY)}',
              "ACOUNT [counted_d] [counted_level] count_out",
              f".model count_out dac_bridge(out_low=0 out_high=1 out_undef=1 t_rise={number(COUNT_DELAY)} "
              f"t_fall={number(COUNT_DELAY)})",
              "BCOUNT counted 0 V = v(counted_level) * max(v(VDDD), 0)"]
    return lines


def control_lines(stop, step_max, data_file, offsets=()):
    saved = ["vdd", "vddd", "en", "rst_n", "awake", "ready"]
    saved += [f"v{kind}{index}#branch" for kind in "ks" for index in range(4)]
    saved += [f"@c{kind}{index}[i]" for kind in "ks" for index in range(4)]

    # KLU only picks the linear solver, and cuts the run time by a fifth on this netlist.
    lines = ["", ".option klu", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(saved)]
    lines += list(offsets)
    lines += [f"tran 10n {number(stop)} 0 {number(step_max)}"]

    # Read each pin's own current, because the load capacitor carries C dV/dt while VDD moves.
    lines += [f"let isnk{index} = i(vk{index}) - @ck{index}[i]" for index in range(4)]
    lines += [f"let isrc{index} = i(vs{index}) + @cs{index}[i]" for index in range(4)]
    lines += [f"wrdata {data_file} {' '.join(WAVES)}", ".endc", ".end"]
    return lines


def transient_deck(header, netlist, includes, loads, stdcells, program, schedule, vddd):
    lines = macro_lines(f"wattle-bias with its sequencer, power-up, sleep, wake, brown-out to "
                        f"{number(schedule.bottom_v)} V and VDDD dip to {number(schedule.dip_v)} V",
                        header, netlist, includes, loads, stdcells)
    lines += fixed_pins(CODE)
    lines += ["", "* supplies, the next stages on VDD", f"VDD VDD 0 {supply_pwl(schedule)}", "VLOAD VLOAD VDD 0",
              f"VDDD VDDD 0 {logic_supply_pwl(schedule, vddd)}", "VSS VSS 0 0"]
    lines += ["", "* enable, shared by the macro and the sequencer", f"VENS en_src 0 {enable_pwl(schedule, vddd)}",
              "REN en_src EN 1k"]
    lines += ["", "* clock at 50 MHz in its windows"] + clock_lines(schedule.clock_windows(), vddd)
    lines += supervisor_lines(schedule.supervisor_v, vddd) + sequencer_lines(program, vddd)
    lines += control_lines(schedule.stop, 100e-9, TRANSIENT_FILE)
    return "\n".join(lines) + "\n"


def droop_deck(header, netlist, includes, loads, stdcells, program, case):
    lines = macro_lines(f"wattle-bias with its sequencer, VDDD falling from {number(case.vddd)} to "
                        f"{number(case.bottom_v)} V over {number(case.span * 1e3)} ms, shifters and gate "
                        "offset", header, netlist, includes, loads, stdcells)
    lines += pins_on_vddd(GUARD_CODE)
    vddd = pwl([(0, case.vddd), (case.start, case.vddd), (case.start + case.span, case.bottom_v)])
    lines += ["", "* supplies, the next stages on VDD", f"VDD VDD 0 {pwl([(0, 0), (case.ramp, case.vdd)])}",
              "VLOAD VLOAD VDD 0", f"VDDD VDDD 0 {vddd}", "VSS VSS 0 0"]
    lines += ["", "* clock at 50 MHz after the power-up"] + clock_lines(case.clock_windows(), case.vddd)
    lines += supervisor_lines(case.supervisor_v, case.vddd) + sequencer_lines(program, case.vddd)
    lines += control_lines(case.stop, 200e-9, DROOP_FILE, offset_lines("x1."))
    return "\n".join(lines) + "\n"


def return_deck(header, netlist, includes, loads, stdcells, program, case):
    lines = macro_lines(f"wattle-bias with its sequencer, VDDD rising from 0 V to {number(case.vddd)} V "
                        f"over {number(case.span * 1e3)} ms with VDD good, shifters and gate offset",
                        header, netlist, includes, loads, stdcells)
    lines += pins_on_vddd(GUARD_CODE)
    lines += ["", "* supplies, the next stages on VDD", f"VDD VDD 0 {pwl([(0, 0), (case.ramp, case.vdd)])}",
              "VLOAD VLOAD VDD 0", f"VDDD VDDD 0 {return_pwl(case)}", "VSS VSS 0 0"]
    lines += ["", "* clock at 50 MHz from just before the wake"] + clock_lines(case.clock_windows(), case.vddd)
    lines += supervisor_lines(case.supervisor_v, case.vddd) + sequencer_lines(program, case.vddd)
    lines += control_lines(case.stop, 200e-9, RETURN_FILE, offset_lines("x1."))
    return "\n".join(lines) + "\n"


def return_pwl(case):
    return pwl([(0, 0), (case.start, 0), (case.start + case.span, case.vddd)])


def gate_deck(header, netlist, case):
    """The EN shifter and the VDDD-good gate alone on the return's supplies, to time the wake."""
    lines = [f"* EN shifter and VDDD-good gate, VDDD rising over {number(case.span * 1e3)} ms, gate offset",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += ["", "* supplies and EN, driven from VDDD", f"VDD VDD 0 {pwl([(0, 0), (case.ramp, case.vdd)])}",
              f"VDDD VDDD 0 {return_pwl(case)}", "VSS VSS 0 0", "REN VDDD EN 1k"]
    lines += ["", "* shifter and gate with the wire of ENI",
              "XLSEN EN ENL ENLB VDDD VDD VSS lvl_shift", f"{GATE} ENL ENI VDDD VDD VSS vddd_good",
              "CENI ENI 0 40f"]
    lines += ["", ".control", "set num_threads=1"] + offset_lines("")[-len(GATE_STACK):]
    lines += [f"tran 10n {number(case.start + case.span)} 0 200n",
              f"meas tran wake_s when v(ENI)={number(case.vdd / 2)} rise=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, includes, loads, vdd):
    lines = macro_lines(f"wattle-bias supply swept down from {number(vdd)} V", header, netlist, includes, loads)
    lines += fixed_pins(CODE)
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


def high(table, name):
    """Stretches where a logic signal on VDDD lies above half of VDDD, or of the floor while VDDD is lower."""
    return above(table["scale"], [value - max(supply, LOGIC_FLOOR_V) / 2
                                  for value, supply in zip(table[name], table["v(vddd)"])], 0.0)


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index - 1] <= time <= times[index]:
            span = times[index] - times[index - 1]
            share = (time - times[index - 1]) / span if span else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasurementError(f"no point at {time * 1e6:g} us")


def outside(times, values, reference, tolerance=TOLERANCE):
    """Stretches where a waveform is more than the tolerance away from its reference."""
    high = above(times, values, reference * (1 + tolerance))
    low = above(times, [-value for value in values], -reference * (1 - tolerance))
    return union(high + low)


# Figures from the transient

def references(table, start, end):
    """Each output's average current over [start, end]."""
    found = {}
    for name, output in zip(CURRENTS, OUTPUTS):
        value = average(table["scale"], table[name], start, end)
        if not LOWEST_A <= value <= HIGHEST_A:
            raise MeasurementError(f"{output} settles at {value:g} A between {start * 1e6:g} and {end * 1e6:g} us, "
                                   f"outside {LOWEST_A:g} to {HIGHEST_A:g} A")
        found[name] = value
    return found


def covers(table, stop):
    times = table["scale"]
    if times[0] > 0 or times[-1] < stop * 0.999:
        raise MeasurementError(f"the transient covers {times[0] * 1e6:g} to {times[-1] * 1e6:g} us, "
                               f"not 0 to {stop * 1e6:g} us")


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


def sleep_edge(table, bad, ready, start, end, what):
    """READY's margin before the first output leaves, AWAKE's lead on that output, READY's delay after
    AWAKE and VDDD at AWAKE's fall, for a sleep inside [start, end)."""
    times = table["scale"]
    leave = first_edge(bad, start, end, True, f"no output left {TOLERANCE:.0%} in {what}")
    fall = first_edge(ready, start, end, False, f"READY never fell in {what}")
    awake_fall = first_edge(high(table, "v(awake)"), start, end, False, f"AWAKE never fell in {what}")
    return {"ready_margin": (leave - fall) * 1e6, "awake_lead": (leave - awake_fall) * 1e9,
            "ready_after_awake": (fall - awake_fall) * 1e9,
            "vddd_at_sleep": value_at(times, table["v(vddd)"], awake_fall)}


def measure(table, schedule):
    covers(table, schedule.stop)
    times = table["scale"]
    reference = references(table, schedule.reference_from, schedule.sleep)
    bad = any_outside(table, reference)
    ready = high(table, "v(ready)")
    enabled = high(table, "v(en)")

    # READY vouches for the outputs only while EN is high. At the sleep edge READY and the outputs
    # fall together, and that overlap is the sleep margin, which no row judges.
    figures = {"ready_bad_us": total(intersect(intersect(ready, bad), enabled)) * 1e6}

    # Time AWAKE from EN at the wake, because the count starts from the later of the two
    en_rise = first_edge(enabled, schedule.sleep, schedule.brownout, True, "EN never rose at the wake")
    awake = high(table, "v(awake)")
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
        cases += [("dip_return", True, schedule.dip, schedule.stop, "the VDDD dip's return")]
        edge = sleep_edge(table, bad, ready, schedule.dip, schedule.dip_back, "the VDDD dip")
        figures["ready_margin_dip_us"] = edge["ready_margin"]
        figures["awake_lead_dip_ns"] = edge["awake_lead"]
        figures["ready_after_awake_dip_ns"] = edge["ready_after_awake"]
        figures["vddd_at_dip_sleep_v"] = edge["vddd_at_sleep"]
    for name, rising, start, end, what in cases:
        if rising:
            rise = first_edge(ready, start, end, True, f"READY never rose after {what}")
            margin = rise - settled_at(bad, start, end, what)
        else:
            fall = first_edge(ready, start, end, False, f"READY never fell in {what}")
            margin = first_edge(bad, start, end, True, f"no output left {TOLERANCE:.0%} in {what}") - fall
        figures[f"ready_margin_{name}_us"] = margin * 1e6
    return figures, reference


def measure_droop(table, case):
    """Figures of the slow droop: READY must rise after the power-up and fall before any output leaves."""
    covers(table, case.stop)
    reference = references(table, case.reference_from, case.start)
    bad = any_outside(table, reference)
    ready = high(table, "v(ready)")
    figures = {"ready_bad_droop_us": total(intersect(ready, bad)) * 1e6}
    first_edge(ready, 0.0, case.start, True, "READY never rose before the droop")
    edge = sleep_edge(table, bad, ready, case.start, case.stop, "the droop")
    figures["ready_margin_droop_us"] = edge["ready_margin"]
    figures["awake_lead_droop_ns"] = edge["awake_lead"]
    figures["ready_after_awake_droop_ns"] = edge["ready_after_awake"]
    figures["vddd_at_droop_sleep_v"] = edge["vddd_at_sleep"]
    return figures, reference


def measure_return(table, case, code_reference):
    """Figures of VDDD's return: READY must rise only once every output has settled at the pins' code.
    code_reference holds each output's current at that code, from the main transient."""
    covers(table, case.stop)
    times = table["scale"]
    reference = references(table, case.stop - case.reference_span, case.stop)
    bad = any_outside(table, reference)
    ready = high(table, "v(ready)")
    figures = {"ready_bad_return_us": total(intersect(ready, bad)) * 1e6}

    # A wake outside the clock window would leave the count unexercised, so it fails the run.
    awake_rise = first_edge(high(table, "v(awake)"), case.start, case.stop, True, "AWAKE never rose on the VDDD ramp")
    window = case.clock_windows()[0]
    if not window[0] < awake_rise < window[0] + case.lead + CLOCK_LAG:
        raise MeasurementError(f"AWAKE rose at {awake_rise * 1e6:g} us, outside the start of the clock window "
                               f"at {window[0] * 1e6:g} us that the gate's own run set")
    rise = first_edge(ready, case.start, case.stop, True, "READY never rose after the VDDD ramp")
    figures["ready_margin_vddd_return_us"] = (rise - settled_at(bad, case.start, case.stop, "the VDDD ramp")) * 1e6
    figures["vddd_at_wake_v"] = value_at(times, table["v(vddd)"], awake_rise)

    # Every output must end at the code of the pins, so that a bit that never flipped is seen too.
    figures["return_code_error_pct"] = max(abs(reference[name] / code_reference[name] - 1)
                                           for name in CURRENTS) * 100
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

    def simulate(name, text, data_file=None):
        (folder / f"{name}.sp").write_text(text)
        if data_file:
            (folder / data_file).unlink(missing_ok=True)
        return run_logged(["ngspice", "-b", f"{name}.sp"], folder, name, NGSPICE_SECONDS, runner)

    # Check the inputs
    includes = [(root / path).resolve() for path in TOP_FILES]
    loads, rtl, wrapper = (root / LOADS).resolve(), (root / RTL).resolve(), (root / COUNT_WRAPPER).resolve()
    try:
        header, netlist, folder = command_inputs(environ, (*includes, loads, rtl, wrapper))
        stdcells = Path(environ["PDK_ROOT"], STDCELLS)
        if not stdcells.is_file():
            raise MeasurementError(f"missing {stdcells}")
    except MeasurementError as failure:
        say(f"failed, {failure}")
        return 2

    try:
        _, vdd, vddd = header_point(header.read_text())
        if not SWEEP_BOTTOM_V < arguments.supervisor_v < vdd:
            raise MeasurementError(f"the supervisor threshold {arguments.supervisor_v:g} V is not between "
                                   f"{SWEEP_BOTTOM_V:g} V and the corner's {vdd:g} V")
        schedule = Schedule(vdd=vdd, supervisor_v=arguments.supervisor_v)
        droop = Droop(vdd=vdd, vddd=vddd, supervisor_v=arguments.supervisor_v)
        (folder / ".spiceinit").write_text(spiceinit(environ["PDK_ROOT"]))

        # Compile the sequencer
        program = folder / f"{SEQUENCER}.vvp"
        program.unlink(missing_ok=True)
        say(f"compiling {RTL} with {COUNT_WRAPPER}")
        run_logged(["iverilog", "-g2012", "-s", SEQUENCER, "-o", str(program), str(rtl), str(wrapper)], folder,
                   "iverilog", IVERILOG_SECONDS, runner)
        if not program.is_file():
            raise MeasurementError(f"iverilog wrote no {program}")

        # Sweep the supply down
        say(f"sweeping VDD from {vdd:g} V down to {SWEEP_BOTTOM_V:g} V")
        simulate("seqloop_sweep", sweep_deck(header, netlist, includes, loads, vdd), SWEEP_FILE)
        lowest = lowest_working(read_table(folder / SWEEP_FILE, CURRENTS))
        say(f"every output within {TOLERANCE:.0%} down to {lowest:g} V")

        # Run the transient
        say(f"power-up over {schedule.ramp * 1e6:g} us, wake at {schedule.wake * 1e6:g} us, brown-out from "
            f"{schedule.brownout * 1e6:g} us, VDDD dip from {schedule.dip * 1e6:g} us, stop at "
            f"{schedule.stop * 1e6:g} us")
        simulate("seqloop_tran", transient_deck(header, netlist, includes, loads, stdcells, program.name, schedule,
                                                vddd), TRANSIENT_FILE)
        figures, reference = measure(read_table(folder / TRANSIENT_FILE, WAVES), schedule)
        for name, output in zip(CURRENTS, OUTPUTS):
            say(f"{output} {reference[name] * 1e6:.4f} uA before the sleep")

        # Droop VDDD slowly with the shifters and the gate offset
        say(f"VDDD from {vddd:g} to {droop.bottom_v:g} V over {droop.span * 1e3:g} ms from "
            f"{droop.start * 1e6:g} us, code {GUARD_CODE}, flips up {FLIP_OFFSET_V * 1e3:g} mV, gate "
            f"{GATE_OFFSET_V * 1e3:g} mV")
        simulate("seqloop_droop", droop_deck(header, netlist, includes, loads, stdcells, program.name, droop),
                 DROOP_FILE)
        droop_figures, _ = measure_droop(read_table(folder / DROOP_FILE, WAVES), droop)
        say(f"the core slept at VDDD {droop_figures['vddd_at_droop_sleep_v']:.3f} V, AWAKE "
            f"{droop_figures['awake_lead_droop_ns']:.1f} ns ahead of the first output")

        # Time the gate alone on the return's ramp, then run the return with CLK from just before
        # that wake
        probe = Return(vdd=vdd, vddd=vddd, wake=0.0, supervisor_v=arguments.supervisor_v)
        log = simulate("seqloop_gate", gate_deck(header, netlist, probe))
        returning = Return(vdd=vdd, vddd=vddd, wake=read_values(log, ["wake_s"])["wake_s"],
                           supervisor_v=arguments.supervisor_v)
        say(f"VDDD from 0 to {vddd:g} V over {returning.span * 1e3:g} ms from {returning.start * 1e6:g} us, "
            f"the gate alone lets EN through at {returning.wake * 1e6:.2f} us")
        simulate("seqloop_return", return_deck(header, netlist, includes, loads, stdcells, program.name,
                                               returning), RETURN_FILE)
        code_reference = {name: value * (LADDER_UNITS + CODE) / (LADDER_UNITS + GUARD_CODE)
                          for name, value in reference.items()}
        return_figures, final = measure_return(read_table(folder / RETURN_FILE, WAVES), returning, code_reference)
        say(f"the core woke at VDDD {return_figures['vddd_at_wake_v']:.3f} V, every output within "
            f"{return_figures['return_code_error_pct']:.3f} % of code {GUARD_CODE}")
        if return_figures["return_code_error_pct"] > CODE_TOLERANCE_PCT:
            raise MeasurementError(f"the outputs end {return_figures['return_code_error_pct']:.3f} % away from "
                                   f"code {GUARD_CODE}, more than {CODE_TOLERANCE_PCT:g} %")
    except (MeasurementError, OSError, ValueError) as failure:
        say(f"failed, {failure}")
        return 1

    # The row judges every case at once
    parts = {"ready_bad_main_us": figures.pop("ready_bad_us"), "ready_bad_droop_us": droop_figures.pop(
        "ready_bad_droop_us"), "ready_bad_return_us": return_figures.pop("ready_bad_return_us")}
    print(f"ready_bad_us = {sum(parts.values()):.4f}")
    print(f"supervisor_v = {schedule.supervisor_v:g}")
    print(f"vdd_working_min_v = {lowest:.3f}")
    print(f"supervisor_margin_v = {schedule.supervisor_v - lowest:.3f}")
    for name, value in {**parts, **figures, **droop_figures, **return_figures}.items():
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())

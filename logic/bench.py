# Logic bench of wattle-bias

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from logic import checks
from logic.checks import MeasurementError, Schedule
from model import params
from trim.bench import run_logged

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/wattle_seq.sv"
RESET_TESTBENCH = ROOT / "logic/reset_tb.sv"
SEQUENCER = "wattle_seq"
PORTS = ("VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
         "ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE")
HOLD_V = 1.5
TRANSIENT_FILE = "logic_tran.txt"

CLOCK_EDGE_S = 1e-9
CLOCK_OHM = 100
CLOCK_PIN_F = 20e-15
LOGIC_EDGE_S = 2e-9
STEP_S = 5e-9

ICARUS_SECONDS = 120
NGSPICE_SECONDS = 600


def number(value):
    return f"{value:.6g}"


def header_point(text):
    """Return the temperature, VDD and VDDD that a corner header sets."""
    temp, vdd = params.corner_point(text)
    found = re.findall(r"(?mi)^\s*\.param\s+vddd\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError("the header needs exactly one .param vddd line")
    try:
        return temp, vdd, float(found[0])
    except ValueError:
        raise MeasurementError(f".param vddd reads '{found[0]}', which is no number") from None


# Deck text

def pwl(points):
    return "PWL(" + " ".join(f"{number(time)} {number(level)}" for time, level in points) + ")"


def steps(levels, edge=LOGIC_EDGE_S):
    """PWL points of a logic level that changes at the given times, with real edges."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + edge, level)]
    return points


def clock_sources(schedule, vddd):
    """One pulse train a window, in series, so that CLK rests low between windows."""
    width = checks.CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S
    lines, node = [], "0"
    windows = schedule.clock_windows()
    for index, (start, end) in enumerate(windows):
        pulses = int(round((end - start) / checks.CLOCK_PERIOD_S))
        upper = "clk_drive" if index == len(windows) - 1 else f"clk_part{index}"
        lines.append(f"VCLK{index} {upper} {node} PULSE(0 {number(vddd)} {number(start)} {number(CLOCK_EDGE_S)} "
                     f"{number(CLOCK_EDGE_S)} {number(width)} {number(checks.CLOCK_PERIOD_S)} {pulses})")
        node = upper
    return lines


def run_folder_names(*paths):
    """Refuse any file that is not a lower-case name in the run folder."""
    # ngspice lower-cases the deck's strings, and the d_cosim thread then hangs on a program that it
    # cannot open rather than failing, so the files are named relative to the run folder.
    for path in paths:
        if len(Path(path).parts) != 1 or str(path) != str(path).lower():
            raise MeasurementError(f"{path} must be a lower-case name in the run folder")


def supply_lines(vdd, vddd):
    lines = ["", "* supplies", f"VDD VDD 0 {number(vdd)}", f"VDDD VDDD 0 {number(vddd)}", "VSS VSS 0 0"]
    lines += ["", "* reference", f"VREFS vref_drive 0 {params.VREF_V}", "RREF vref_drive VREF 20k",
              "CREF VREF 0 1p"]
    return lines


def model_lines():
    """The model instance with every output held HOLD_V from the rail it serves."""
    lines = ["", f"* outputs held {HOLD_V} V from the rail they serve"]
    lines += [f"VK{index} ISNK{index} VSS {HOLD_V}" for index in range(4)]
    lines += [f"VS{index} VDD ISRC{index} {HOLD_V}" for index in range(4)]
    return lines + ["", "N1 " + PORTS + " wattle_model"]


def sequencer_lines(program, vddd):
    """The sequencer in Icarus through d_cosim, with its bridges from and to the pins."""
    return ["", "* sequencer in Icarus, ports in module order",
            "ALOGIC [CLK RST_N EN AWAKE] [clk_d rst_n_d en_d awake_d] logic_in",
            f".model logic_in adc_bridge(in_low={number(vddd / 2)} in_high={number(vddd / 2)} "
            "rise_delay=1e-11 fall_delay=1e-11)",
            "ASEQ [clk_d rst_n_d en_d awake_d] [ready_d] sequencer",
            f'.model sequencer d_cosim simulation="ivlng" sim_args=["{program}"]',
            "AREADY [ready_d] [READY] logic_out",
            f".model logic_out dac_bridge(out_low=0 out_high={number(vddd)} out_undef={number(vddd / 2)} "
            f"t_rise={number(LOGIC_EDGE_S)} t_fall={number(LOGIC_EDGE_S)})",
            "CREADY READY 0 10f"]


def deck(schedule, temp, vdd, vddd, osdi, card, program):
    run_folder_names(osdi, program)
    lines = ["* wattle-bias model with its sequencer, sleeps and wakes with CLK stopped and trim changes",
             f".temp {number(temp)}", card]
    lines += supply_lines(vdd, vddd)

    lines += ["", "* reset and enable"]
    reset = steps([(0.0, 0.0), (schedule.reset_release, vddd)])
    enable = steps([(0.0, 0.0), (schedule.wake, vddd), (schedule.sleep, 0.0), (schedule.rewake, vddd)])
    lines += [f"VRST rst_drive 0 {pwl(reset)}", "RRST rst_drive RST_N 1k", "CRST RST_N 0 20f"]
    lines += [f"VEN en_drive 0 {pwl(enable)}", "REN en_drive EN 1k", "CEN EN 0 20f"]

    lines += ["", "* trim pins"]
    for bit in range(5):
        levels = [(time, vddd if code >> bit & 1 else 0.0) for time, code in schedule.codes()]
        lines += [f"VTR{bit} trim_drive{bit} 0 {pwl(steps(levels))}", f"RTR{bit} trim_drive{bit} TRIM{bit} 1k"]

    lines += ["", "* clock at 50 MHz in its windows"] + clock_sources(schedule, vddd)
    lines += [f"RCLK clk_drive CLK {CLOCK_OHM}", f"CCLK CLK 0 {number(CLOCK_PIN_F)}"]

    lines += model_lines() + sequencer_lines(program, vddd)

    # Turn the holders' sign, so that every output reads positive
    probes = [f"vk{index}" for index in range(4)] + [f"vs{index}" for index in range(4)]
    lines += ["", ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save clk en awake ready " + " ".join(f"{probe}#branch" for probe in probes),
              f"tran {number(STEP_S)} {number(schedule.stop)} 0 {number(STEP_S)}"]
    lines += [f"let {name} = -i({probe})" for name, probe in zip(checks.CURRENTS, probes)]
    lines += [f"wrdata {TRANSIENT_FILE} {' '.join(checks.WAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def reset_test(folder, say):
    program = folder / "reset_tb.vvp"
    program.unlink(missing_ok=True)
    say(f"compiling the reset test on {RTL.relative_to(ROOT)}")
    run_logged(["iverilog", "-g2012", "-o", str(program), str(RESET_TESTBENCH), str(RTL)], folder,
               "reset_iverilog", ICARUS_SECONDS)
    text = run_logged(["vvp", "-n", str(program)], folder, "reset_vvp", ICARUS_SECONDS)
    for line in text.splitlines():
        if line.startswith("reset:"):
            say(line)
    unknown, wrong = checks.read_reset(text)
    check = ("reset test: READY low up to the stated edge and high from it", wrong == 0,
             "READY as required at every sample" if wrong == 0 else "READY wrong at some sample, see reset_vvp.log")
    return unknown, check


def model_bench(folder, header, netlist, say):
    temp, vdd, vddd = header_point(header.read_text())
    schedule = Schedule()

    # Take the model's parameters from block runs at this corner
    say(f"extracting the model's parameters at {temp:g} C, {vdd:g} V")
    parameters = params.extract(header, netlist, folder / "params", progress=say)
    card = params.model_card(parameters, "wattle_model")
    osdi = params.compile_model(folder)

    # Compile the sequencer for d_cosim
    program = folder / f"{SEQUENCER}.vvp"
    program.unlink(missing_ok=True)
    say(f"compiling {RTL.relative_to(ROOT)} for d_cosim")
    run_logged(["iverilog", "-g2012", "-s", SEQUENCER, "-o", str(program), str(RTL)], folder, "seq_iverilog",
               ICARUS_SECONDS)
    if not program.is_file():
        raise MeasurementError(f"iverilog wrote no {program}")

    # Run the transient
    say(f"wake at {schedule.wake * 1e6:g} us, trim change awake at {schedule.trim_awake * 1e6:g} us, "
        f"sleep with CLK stopped at {schedule.sleep * 1e6:g} us, wake at {schedule.rewake * 1e6:g} us")
    (folder / "logic_tran.sp").write_text(deck(schedule, temp, vdd, vddd, osdi.name, card, program.name))
    (folder / TRANSIENT_FILE).unlink(missing_ok=True)
    run_logged(["ngspice", "-b", "logic_tran.sp"], folder, "logic_tran", NGSPICE_SECONDS)
    table = checks.read_table(folder / TRANSIENT_FILE)
    return checks.evaluate(table, schedule, vddd, parameters, temp)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m logic.bench",
                                     description="Run the sequencer's reset test and its bench around the model.")
    parser.parse_args(argv)

    def say(text):
        print(f"logic: {text}", file=sys.stderr, flush=True)

    # Check the inputs
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if absent := [name for name in needed if not environ.get(name)]:
        say(f"failed, {', '.join(absent)} not set")
        return 2
    folder = Path(environ["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(environ["SIGNOFF_HEADER"]).resolve(), Path(environ["SIGNOFF_NETLIST"]).resolve()
    if absent := [str(path) for path in (folder, header, netlist, RTL, RESET_TESTBENCH) if not path.exists()]:
        say(f"failed, missing {', '.join(absent)}")
        return 2
    if absent := [tool for tool in ("iverilog", "vvp", "ngspice", "openvaf") if shutil.which(tool) is None]:
        say(f"failed, {', '.join(absent)} not on the PATH")
        return 2

    try:
        unknown, reset_check = reset_test(folder, say)
        print(f"unknown_outputs = {unknown}", flush=True)
        results = [reset_check] + model_bench(folder, header, netlist, say)
    except (MeasurementError, OSError) as failure:
        say(f"failed, {failure}")
        return 1

    for name, passed, detail in results:
        say(f"{'pass' if passed else 'FAIL'}: {name}, {detail}")
    print(f"failures = {sum(not passed for _, passed, _ in results)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Burst schedule on the model with its sequencer

import bisect
import random
from dataclasses import dataclass
from pathlib import Path

from logic import bench as logic
from logic import checks
from model import params
from model.params import MeasurementError
from trim.bench import run_logged

BURSTS = 100
SEED = 1
AWAKE_S = (6e-6, 12e-6)
ASLEEP_S = (0.2e-6, 10e-6)
FIRST_WAKE_S = 2e-6
RESET_RELEASE_S = 0.5e-6
TAIL_S = 2e-6
STEP_S = 5e-9
GRID_S = 10e-9
CODE = 16
WAVE_FILE = "bursts.txt"
NGSPICE_SECONDS = 3600


@dataclass(frozen=True)
class Burst:
    wake: float
    sleep: float
    asleep_before: float


def schedule(bursts=BURSTS, seed=SEED):
    """Return the bursts of a fixed pseudo-random schedule of awake and asleep spans."""
    # Keep every edge on a 10 ns grid, which the deck's six printed digits hold exactly up to 10 ms.
    draw = random.Random(seed)
    grid = round(FIRST_WAKE_S / GRID_S)
    found, time, asleep = [], grid, grid
    for _ in range(bursts):
        awake = round(draw.uniform(*AWAKE_S) / GRID_S)
        found.append(Burst(time * GRID_S, (time + awake) * GRID_S, asleep * GRID_S))
        asleep = round(draw.uniform(*ASLEEP_S) / GRID_S)
        time += awake + asleep
    return found


def deck(bursts, temp, vdd, vddd, osdi, card, program):
    logic.run_folder_names(osdi, program)
    stop = bursts[-1].sleep + TAIL_S
    number = logic.number
    lines = [f"* wattle-bias model with its sequencer through {len(bursts)} bursts", f".temp {number(temp)}", card]
    lines += logic.supply_lines(vdd, vddd)

    lines += ["", "* reset, enable and trim"]
    reset = logic.steps([(0.0, 0.0), (RESET_RELEASE_S, vddd)])
    levels = [(0.0, 0.0)]
    for burst in bursts:
        levels += [(burst.wake, vddd), (burst.sleep, 0.0)]
    lines += [f"VRST rst_drive 0 {logic.pwl(reset)}", "RRST rst_drive RST_N 1k", "CRST RST_N 0 20f"]
    lines += [f"VEN en_drive 0 {logic.pwl(logic.steps(levels))}", "REN en_drive EN 1k", "CEN EN 0 20f"]
    for bit in range(5):
        level = number(vddd) if CODE >> bit & 1 else "0"
        lines += [f"VTR{bit} trim_drive{bit} 0 {level}", f"RTR{bit} trim_drive{bit} TRIM{bit} 1k"]

    # The clock runs through every sleep, as a free-running system clock does.
    period = checks.CLOCK_PERIOD_S
    width = period / 2 - logic.CLOCK_EDGE_S
    lines += ["", "* clock at 50 MHz",
              f"VCLK clk_drive 0 PULSE(0 {number(vddd)} {number(FIRST_WAKE_S / 2)} {number(logic.CLOCK_EDGE_S)} "
              f"{number(logic.CLOCK_EDGE_S)} {number(width)} {number(period)})",
              f"RCLK clk_drive CLK {logic.CLOCK_OHM}", f"CCLK CLK 0 {number(logic.CLOCK_PIN_F)}"]

    lines += logic.model_lines() + logic.sequencer_lines(program, vddd)

    probes = [f"vk{index}" for index in range(4)] + [f"vs{index}" for index in range(4)]
    waves = ("v(en)", "v(ready)") + checks.CURRENTS
    lines += ["", ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save en ready " + " ".join(f"{probe}#branch" for probe in probes),
              f"tran {number(STEP_S)} {number(stop)} 0 {number(STEP_S)}"]
    lines += [f"let {name} = -i({probe})" for name, probe in zip(checks.CURRENTS, probes)]

    # Resample on the 5 ns step, because every clock edge adds points that the readout doesn't need.
    lines += [f"linearize {' '.join(waves)}"]
    lines += [f"wrdata {WAVE_FILE} {' '.join(waves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window(table, start, end):
    """Return the part of the table from start to end, one point either side included."""
    times = table["time"]
    first = max(bisect.bisect_left(times, start) - 1, 0)
    last = min(bisect.bisect_right(times, end) + 1, len(times))
    return {name: values[first:last] for name, values in table.items()}


def measure(table, bursts, vddd):
    """Return one row a burst: settling, READY's rise and its clear after EN falls."""
    rows = []
    for index, burst in enumerate(bursts):
        ends = bursts[index + 1].wake if index + 1 < len(bursts) else burst.sleep + TAIL_S
        part = window(table, burst.wake - STEP_S, ends)
        times = part["time"]
        settle = 0.0
        finals = {}
        for name in checks.CURRENTS:
            final = checks.average(times, part[name], burst.sleep - checks.GUARD_S - 0.5e-6,
                                   burst.sleep - checks.GUARD_S)
            finals[name] = final
            settle = max(settle, checks.settled_at(times, part[name], final, burst.wake, burst.sleep - checks.GUARD_S)
                         - burst.wake)
        rise = checks.first_crossing(times, part["v(ready)"], vddd / 2, True, burst.wake, burst.sleep + STEP_S * 4)
        fall = checks.first_crossing(times, part["v(ready)"], vddd / 2, False, burst.sleep, ends)
        ready = None if rise is None else rise - burst.wake
        clear = None if fall is None else fall - burst.sleep
        passed = ready is not None and ready > settle and clear is not None and clear <= checks.CLEAR_S
        rows.append({
            "burst": index + 1,
            "asleep_before_us": f"{burst.asleep_before * 1e6:.3f}",
            "awake_us": f"{(burst.sleep - burst.wake) * 1e6:.3f}",
            "settled_us": f"{settle * 1e6:.3f}",
            "ready_us": "none" if ready is None else f"{ready * 1e6:.3f}",
            "margin_us": "none" if ready is None else f"{(ready - settle) * 1e6:.3f}",
            "ready_clear_ns": "none" if clear is None else f"{clear * 1e9:.2f}",
            "isnk0_ua": f"{finals[checks.CURRENTS[0]] * 1e6:.4f}",
            "passed": "yes" if passed else "no",
        })
    return rows


def run(folder, parameters, osdi, temp, vdd, vddd, say):
    """Simulate the schedule in folder and return its rows."""
    folder = Path(folder)
    bursts = schedule()
    program = folder / f"{logic.SEQUENCER}.vvp"
    program.unlink(missing_ok=True)
    run_logged(["iverilog", "-g2012", "-s", logic.SEQUENCER, "-o", program.name, str(logic.RTL)], folder,
               "bursts_iverilog", logic.ICARUS_SECONDS)
    if not program.is_file():
        raise MeasurementError(f"iverilog wrote no {program}")
    card = params.model_card(parameters, "wattle_model")
    (folder / "bursts.sp").write_text(deck(bursts, temp, vdd, vddd, Path(osdi).name, card, program.name))
    (folder / WAVE_FILE).unlink(missing_ok=True)
    say(f"{len(bursts)} bursts over {(bursts[-1].sleep + TAIL_S) * 1e3:.3f} ms with CLK at 50 MHz")
    run_logged(["ngspice", "-b", "bursts.sp"], folder, "bursts", NGSPICE_SECONDS)
    table = checks.read_table(folder / WAVE_FILE, ("v(en)", "v(ready)") + checks.CURRENTS)
    return measure(table, bursts, vddd)

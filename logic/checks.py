# Logic bench checks

import math
import re
from dataclasses import dataclass
from pathlib import Path

from model import params
from trim.bench import MeasurementError

TOLERANCE = 0.01
CODE_TOLERANCE = 0.005
COUNT_MIN_S = 5e-6
CLEAR_S = 20e-9
CLOCK_PERIOD_S = 20e-9
READY_EDGE = 258
FINAL_SPAN_S = 1e-6
GUARD_S = 50e-9
LOW_FRACTION = 0.2
LOWEST_A = 1e-6
HIGHEST_A = 20e-6
CODES = range(32)

SINKS = ("ISNK0", "ISNK1", "ISNK2", "ISNK3")
SOURCES = ("ISRC0", "ISRC1", "ISRC2", "ISRC3")
OUTPUTS = SINKS + SOURCES
CURRENTS = tuple(f"i_{pin.lower()}" for pin in OUTPUTS)
WAVES = ("v(clk)", "v(en)", "v(awake)", "v(ready)") + CURRENTS


@dataclass(frozen=True)
class Schedule:
    """Event times of the bench's one transient, in seconds, and its trim codes."""
    reset_release: float = 0.5e-6
    trim_asleep: float = 2e-6
    wake: float = 3e-6
    trim_awake: float = 10e-6
    clock_stop: float = 11.5e-6
    sleep: float = 12e-6
    rewake: float = 15e-6
    clock_lag: float = 0.1e-6
    stop: float = 22e-6
    first_code: int = 16
    asleep_code: int = 22
    awake_code: int = 10

    def clock_windows(self):
        """CLK runs from a little after each wake, so that no edge meets the release."""
        return [(self.wake + self.clock_lag, self.clock_stop), (self.rewake + self.clock_lag, self.stop)]

    def codes(self):
        """Trim code from each time on."""
        return [(0.0, self.first_code), (self.trim_asleep, self.asleep_code), (self.trim_awake, self.awake_code)]


# Reset test output

def read_reset(text):
    """Return the unknown and the wrong output counts that the reset testbench printed once each."""
    counts = []
    for name in ("unknown_outputs", "wrong_outputs"):
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1:
            raise MeasurementError(f"the reset test printed {name} {len(found)} times, not once")
        if not found[0].strip().isdigit():
            raise MeasurementError(f"the reset test printed {name} = '{found[0]}'")
        counts.append(int(found[0]))
    return tuple(counts)


# Waveform file

def read_columns(path, names):
    """Return the first column as scale and the named columns of a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    rows = path.read_text(errors="replace").splitlines()
    if not rows:
        raise MeasurementError(f"{path} is empty")
    heading = [name.lower() for name in rows[0].split()]
    if absent := [name for name in names if name.lower() not in heading]:
        raise MeasurementError(f"{path} has no vector {', '.join(absent)}")

    columns = [[] for _ in heading]
    for line, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(heading):
            raise MeasurementError(f"{path} line {line} has {len(fields)} fields, not {len(heading)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {line} holds no number: '{row.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {line} is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasurementError(f"{path} holds fewer than two points")

    table = {"scale": columns[0]}
    table.update({name: columns[heading.index(name.lower())] for name in names})
    return table


def read_table(path, names=WAVES):
    """Return the time column and the named columns of a transient's wrdata file."""
    path = Path(path)
    if path.is_file():
        first = path.read_text(errors="replace").split("\n", 1)[0].split()
        if not first or first[0].lower() != "time":
            raise MeasurementError(f"{path} does not start with a time column")
    table = read_columns(path, names)
    times = table.pop("scale")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path} holds a time that runs backwards")
    return {"time": times, **table}


# Sampled waveforms

def crossings(times, values, level, rising):
    """Interpolated times at which a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            t0, t1 = times[index - 1], times[index]
            found.append(t0 + (level - before) * (t1 - t0) / (after - before))
    return found


def first_crossing(times, values, level, rising, start, end):
    found = [time for time in crossings(times, values, level, rising) if start <= time < end]
    return found[0] if found else None


def average(times, values, start, end):
    area, span = 0.0, 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], end)
        if t1 <= t0:
            continue
        slope = (values[index] - values[index - 1]) / (times[index] - times[index - 1])
        v0 = values[index - 1] + slope * (t0 - times[index - 1])
        v1 = values[index - 1] + slope * (t1 - times[index - 1])
        area += (v0 + v1) / 2 * (t1 - t0)
        span += t1 - t0
    if span < 0.99 * (end - start):
        raise MeasurementError(f"the waveform does not cover {start * 1e6:g} to {end * 1e6:g} us")
    return area / span


def highest(times, values, start, end):
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise MeasurementError(f"no point between {start * 1e6:g} and {end * 1e6:g} us")
    return max(inside)


def settled_at(times, values, final, start, end, tolerance=TOLERANCE):
    """Time after which a waveform stays within the tolerance of its final value up to end."""
    last = start
    for index, (time, value) in enumerate(zip(times, values)):
        if start <= time <= end and abs(value - final) > tolerance * abs(final):
            following = times[index + 1] if index + 1 < len(times) else time
            last = max(last, min(following, end))
    if last >= end:
        raise MeasurementError(f"an output is still outside {tolerance:.0%} at {end * 1e6:g} us")
    return last


def final_currents(table, end):
    """Each output's mean current over the last microsecond before the guard ahead of end."""
    found = {}
    for name, pin in zip(CURRENTS, OUTPUTS):
        value = average(table["time"], table[name], end - GUARD_S - FINAL_SPAN_S, end - GUARD_S)
        if not LOWEST_A <= value <= HIGHEST_A:
            raise MeasurementError(f"{pin} settles at {value:g} A before {end * 1e6:g} us, outside "
                                   f"{LOWEST_A:g} to {HIGHEST_A:g} A")
        found[name] = value
    return found


def code_in_effect(current, parameters, temp, sink):
    """Trim code whose model current lies nearest, or None where none lies within a third of a step."""
    ratio = parameters["k_snk"] if sink else parameters["k_src"]
    predicted = {code: params.reference_current(parameters, temp, code) * ratio for code in CODES}
    code = min(predicted, key=lambda code: abs(current / predicted[code] - 1))
    return code if abs(current / predicted[code] - 1) <= CODE_TOLERANCE else None


def clock_edges(table, start, end, vddd):
    return [time for time in crossings(table["time"], table["v(clk)"], vddd / 2, True) if start <= time < end]


def clock_period(table, start, end, vddd):
    edges = clock_edges(table, start, end, vddd)
    if len(edges) < 3:
        raise MeasurementError(f"CLK has fewer than three edges between {start * 1e6:g} and {end * 1e6:g} us")
    periods = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    return periods[len(periods) // 2]


# Checks

def evaluate(table, schedule, vddd, parameters, temp):
    """Return (check, passed, detail) for every check of the bench."""
    times, ready, enable = table["time"], table["v(ready)"], table["v(en)"]
    half, low = vddd / 2, LOW_FRACTION * vddd
    if times[0] > 0 or times[-1] < schedule.stop * 0.999:
        raise MeasurementError(f"the transient covers {times[0] * 1e6:g} to {times[-1] * 1e6:g} us, "
                               f"not 0 to {schedule.stop * 1e6:g} us")

    # Take every edge from the waveforms, not from the schedule
    wake = first_crossing(times, enable, half, True, schedule.reset_release, schedule.trim_awake)
    sleep = first_crossing(times, enable, half, False, schedule.trim_awake, schedule.rewake)
    rewake = None if sleep is None else first_crossing(times, enable, half, True, sleep, schedule.stop)
    if None in (wake, sleep, rewake):
        raise MeasurementError("EN does not rise, fall and rise again as scheduled")

    # Refuse a CLK edge while EN is low, which would let a clear that waits for CLK pass
    for start, end in ((0.0, wake), (sleep, rewake)):
        if edges := clock_edges(table, start, end, vddd):
            raise MeasurementError(f"CLK rises at {edges[0] * 1e6:g} us, while EN is low")
    for start, end in schedule.clock_windows():
        period = clock_period(table, start, end, vddd)
        if abs(period / CLOCK_PERIOD_S - 1) > TOLERANCE:
            raise MeasurementError(f"CLK runs at a period of {period * 1e9:.3f} ns, not {CLOCK_PERIOD_S * 1e9:g} ns")

    results = []

    def check(name, passed, detail):
        results.append((name, bool(passed), detail))

    # READY low asleep with CLK stopped
    peak = highest(times, ready, CLEAR_S, wake)
    check("ready low asleep, CLK stopped", peak < low, f"READY at most {peak:.3f} V before the wake")

    # READY after the outputs settle, on both wakes
    wakes = ((wake, schedule.trim_awake, "first wake"), (rewake, schedule.stop, "second wake"))
    for start, end, what in wakes:
        rise = first_crossing(times, ready, half, True, start, end)
        final = final_currents(table, end)
        settled = max(settled_at(times, table[name], final[name], start, end - GUARD_S) for name in CURRENTS)
        if rise is None:
            check(f"ready after settling, {what}", False, "READY never rose")
        else:
            check(f"ready after settling, {what}", rise > settled,
                  f"outputs within {TOLERANCE:.0%} {(settled - start) * 1e6:.3f} us and READY "
                  f"{(rise - start) * 1e6:.3f} us after EN")

    # READY on the stated CLK edge after the later of EN and AWAKE
    for start, end, what in wakes:
        awake = first_crossing(times, table["v(awake)"], half, True, start - CLEAR_S, end)
        rise = first_crossing(times, ready, half, True, start, end)
        if awake is None or rise is None:
            check(f"ready on CLK edge {READY_EDGE}, {what}", False,
                  f"{'AWAKE' if awake is None else 'READY'} never rose")
            continue
        edges = clock_edges(table, max(start, awake), rise, vddd)
        delay = rise - edges[-1] if edges else None
        passed = len(edges) == READY_EDGE and delay <= CLOCK_PERIOD_S / 2
        check(f"ready on CLK edge {READY_EDGE}, {what}", passed,
              f"READY rose {len(edges)} rising CLK edges after the release"
              + ("" if delay is None else f", {delay * 1e9:.1f} ns after the last"))

    # READY count on the first wake
    rise = first_crossing(times, ready, half, True, wake, schedule.trim_awake)
    span = None if rise is None else rise - wake
    check("count at least 5 us", span is not None and span >= COUNT_MIN_S,
          "READY never rose" if span is None else f"READY {span * 1e6:.3f} us after EN at 50 MHz")

    # READY clears with EN, CLK stopped (S2)
    cleared = first_crossing(times, ready, half, False, sleep - CLEAR_S, schedule.rewake)
    delay = None if cleared is None else cleared - sleep
    check("ready clears with EN, CLK stopped", delay is not None and delay <= CLEAR_S,
          "READY never fell" if delay is None else f"READY fell {delay * 1e9:.1f} ns after EN")

    # READY low through the next sleep and wake until the count (S2)
    peak = highest(times, ready, sleep + CLEAR_S, rewake + COUNT_MIN_S)
    rise = first_crossing(times, ready, half, True, rewake, schedule.stop)
    passed = peak < low and rise is not None and rise - rewake >= COUNT_MIN_S
    detail = f"READY at most {peak:.3f} V until {COUNT_MIN_S * 1e6:g} us after EN, " + (
        "never rose" if rise is None else f"rose {(rise - rewake) * 1e6:.3f} us after EN")
    check("ready low until the count after a stopped-clock sleep", passed, detail)

    # Trim code in effect after the wake (R6) and after a change while awake (S1)
    cases = ((schedule.trim_awake, schedule.asleep_code, "trim written asleep is in effect after the wake"),
             (sleep, schedule.awake_code, "trim written awake moves the current"))
    for end, code, name in cases:
        found = {pin: code_in_effect(current, parameters, temp, pin in SINKS)
                 for pin, current in zip(OUTPUTS, final_currents(table, end).values())}
        wrong = {pin: found_code for pin, found_code in found.items() if found_code != code}
        detail = f"every output at code {code}" if not wrong else ", ".join(
            f"{pin} at {'no code' if found_code is None else f'code {found_code}'}" for pin, found_code in wrong.items())
        check(name, not wrong, detail)
    return results

# Datasheet plots

import argparse
import csv
import datetime
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = (("typ_3p3V_27C", "typical"), ("slow_2p7V_m40C", "slow"), ("fast_3p6V_105C", "fast"))
SUPPLIES = {"typ_3p3V_27C": 3.3, "slow_2p7V_m40C": 2.7, "fast_3p6V_105C": 3.6}
FIGURE_SIZE = (6.4, 4.0)
DPI = 80


class PlotError(Exception):
    pass


def read_columns(path, names):
    """Return the named columns of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    if absent := [name for name in names if name not in header]:
        raise PlotError(f"{path} has no column {', '.join(absent)}")
    try:
        table = [[float(value) for value in row] for row in rows]
    except ValueError:
        raise PlotError(f"{path} holds a value that is no number") from None
    if not table or any(len(row) != len(header) for row in table):
        raise PlotError(f"{path} has no rows or a short row")
    return {name: [row[header.index(name)] for row in table] for name in names}


def finish(figure, axes, source, output):
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {output}", flush=True)


# output current against output voltage
def curves(build, output, run):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, label in CORNERS:
        path = Path(build, "knee", corner, "spec", "knee", corner, "knee_curves.txt")
        data = read_columns(path, ("v-sweep", "isnk0_ua", "isrc0_ua"))
        line, = axes.plot(data["v-sweep"], data["isnk0_ua"], label=f"ISNK0, {label}")
        axes.plot(data["v-sweep"], data["isrc0_ua"], "--", color=line.get_color(), label=f"ISRC0, {label}")
    axes.axvline(0.8, color="0.5", linewidth=0.8)
    axes.set_xlabel("distance of the output from the rail it serves (V)")
    axes.set_ylabel("output current (uA)")
    axes.set_ylim(0, 6)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    finish(figure, axes, f"Core extracted: make knee, untrimmed code 16, {run}.", output)


# pair mismatch histogram
def matching(build, output, run):
    folder = Path(build, "mc300", "spec", "mc")
    logs = sorted(folder.glob("*/run.log"))
    if not logs:
        raise PlotError(f"no sample logs under {folder}")
    pattern = re.compile(r"^(snk|src)_pct\s*=\s*(\S+)\s*$", re.MULTILINE)
    sinks, sources = [], []
    for log in logs:
        found = dict((name, value) for name, value in pattern.findall(log.read_text(errors="replace")))
        if set(found) != {"snk", "src"}:
            raise PlotError(f"{log} lacks snk_pct or src_pct")
        try:
            sinks.append(float(found["snk"]))
            sources.append(float(found["src"]))
        except ValueError:
            raise PlotError(f"{log} holds a value that is no number") from None
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    bins = [edge / 4 for edge in range(-10, 11)]
    axes.hist(sinks, bins=bins, alpha=0.6, label=f"ISNK0 - ISNK3 (sigma {stdev(sinks):.3f} %)")
    axes.hist(sources, bins=bins, alpha=0.6, label=f"ISRC0 - ISRC3 (sigma {stdev(sources):.3f} %)")
    axes.set_xlabel("pair difference over the mean (%)")
    axes.set_ylabel(f"samples of {len(logs)}")
    axes.legend(fontsize=8)
    finish(figure, axes, f"Core extracted: make mc300, slow_2p7V_m40C, {len(logs)} samples, {run}.", output)


def stdev(values):
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


# trimmed current against temperature
def temperature(record, output, run):
    path = Path(record)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    rows = list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    needed = {"corner", "code", "vdd_v", "temp_c", "isnk_ua", "isrc_ua"}
    if not rows or not needed <= set(rows[0]):
        raise PlotError(f"{path} lacks the columns {', '.join(sorted(needed))}")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, label in CORNERS:
        try:
            chosen = [row for row in rows if row["corner"] == corner and float(row["vdd_v"]) == SUPPLIES[corner]]
            if not chosen:
                raise PlotError(f"{path} has no rows for {corner} at {SUPPLIES[corner]:g} V")
            temps = [float(row["temp_c"]) for row in chosen]
            sinks = [float(row["isnk_ua"]) for row in chosen]
            sources = [float(row["isrc_ua"]) for row in chosen]
        except ValueError:
            raise PlotError(f"{path} holds a value that is no number") from None
        line, = axes.plot(temps, sinks, label=f"sink, {label}, {SUPPLIES[corner]:g} V, code {chosen[0]['code']}")
        axes.plot(temps, sources, "--", color=line.get_color(), label=f"source, {label}")
    for bound in (4.75, 5.25):
        axes.axhline(bound, color="0.5", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output current (uA)")
    axes.set_ylim(4.6, 5.4)
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, f"Model: make records, code from the trim search on the model at 27 C and 3.3 V, corner supply, {run}.", output)


# wake with READY
def wake(build, output, run):
    corner = CORNERS[0][0]
    path = Path(build, "seqloop", corner, "spec", "seqloop", corner, "seqloop_tran.txt")
    data = read_columns(path, ("time", "v(vdd)", "v(en)", "v(rst_n)", "v(awake)", "v(ready)", "isnk0", "isrc0"))
    time_us = [value * 1e6 for value in data["time"]]
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    for axes, span in ((whole, None), (zoom, (84, 92))):
        chosen = [index for index, time in enumerate(time_us) if span is None or span[0] <= time <= span[1]]
        pick = lambda name: [data[name][index] for index in chosen]  # noqa: E731
        times = [time_us[index] for index in chosen]
        axes.plot(times, [value * 1e6 for value in pick("isnk0")], label="ISNK0 (uA)")
        axes.plot(times, [value * 1e6 for value in pick("isrc0")], "--", label="ISRC0 (uA)")
        axes.plot(times, pick("v(vdd)"), label="VDD (V)")
        axes.plot(times, pick("v(rst_n)"), label="RST_N (V)")
        axes.plot(times, pick("v(en)"), label="EN (V)")
        axes.plot(times, pick("v(awake)"), ":", label="AWAKE (V)")
        axes.plot(times, pick("v(ready)"), label="READY (V)")
        axes.set_xlabel("time (us)")
        axes.set_ylim(-0.5, 6.5)
        axes.grid(True, alpha=0.3)
    whole.set_title("power-up with EN high, sleep, wake, brown-out to 1.0 V, VDDD dip to 0.6 V "
                    "(the sleep edges' spikes are clipped)", fontsize=9)
    zoom.set_title("the wake, EN rising at 85 us", fontsize=9)
    whole.legend(fontsize=7, ncol=3, loc="upper right")
    finish(figure, zoom, f"Core extracted, sequencer in Icarus through d_cosim: seqloop at {corner}, {run}.", output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the runs' outputs.")
    parser.add_argument("plot", choices=("curves", "matching", "temperature", "wake"))
    parser.add_argument("--build", default="build", help="build folder of the runs")
    parser.add_argument("--record", default="doc/records/model_temperature.csv")
    parser.add_argument("--output", required=True)
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    parser.add_argument("--tree", default="an unknown tree", help="the tree that the runs simulated")
    arguments = parser.parse_args(argv)
    run = f"{arguments.date}, tree {arguments.tree}"
    try:
        if arguments.plot == "curves":
            curves(arguments.build, arguments.output, run)
        elif arguments.plot == "matching":
            matching(arguments.build, arguments.output, run)
        elif arguments.plot == "temperature":
            temperature(arguments.record, arguments.output, run)
        else:
            wake(arguments.build, arguments.output, run)
    except PlotError as failure:
        print(f"plots: failed, {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

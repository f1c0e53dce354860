# Stock flow figures

import math
import re

CORNERS = ("slow", "fast")
COUNTS = ("routing_drc", "antenna_nets", "sync_cells")
SIZES = ("die_width_um", "die_height_um", "core_width_um", "core_height_um", "cell_area_um2")
TIMES = ("setup_slack_ns", "hold_slack_ns", "ready_delay_ns", "ready_slack_ns")

# A slack this large is the timer's infinity, which means the corner timed no path.
LARGEST_SLACK_NS = 1e3

LINE = re.compile(r"(\w+)((?:\s+\w+)?)\s+(\S+)")


class ReportError(Exception):
    pass


def parse_number(label, text_value):
    try:
        value = float(text_value)
    except ValueError:
        raise ReportError(f"{label} reads '{text_value}', which is no number") from None
    if not math.isfinite(value):
        raise ReportError(f"{label} is {text_value}")
    return value


def read(text):
    """Return the counts, the sizes and the times of each corner from the figures report."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"line {number} is not a figure: '{line.strip()}'")
        key = (match.group(1), match.group(2).strip() or None)
        if key in found:
            raise ReportError(f"line {number} repeats {' '.join(filter(None, key))}")
        found[key] = match.group(3)

    expected = [(name, None) for name in COUNTS + SIZES]
    expected += [(name, corner) for name in TIMES for corner in CORNERS]
    unknown = set(found) - set(expected)
    if unknown:
        raise ReportError(f"unexpected figure {' '.join(filter(None, sorted(unknown)[0]))}")

    figures = {}
    for key in expected:
        label = " ".join(filter(None, key))
        if key not in found:
            raise ReportError(f"the report has no {label}")
        text_value = found[key]
        if key[0] in COUNTS:
            if not text_value.isdigit():
                raise ReportError(f"{label} reads '{text_value}', which is no count")
            figures[key] = int(text_value)
        elif key[0] in SIZES:
            figures[key] = parse_number(label, text_value)
            if figures[key] <= 0:
                raise ReportError(f"{label} is {text_value}, which is no size")
        else:
            figures[key] = parse_number(label, text_value)
            if abs(figures[key]) >= LARGEST_SLACK_NS:
                raise ReportError(f"{label} is {text_value}, so the corner timed no path")
    return figures


def summary(figures):
    """Return the violations, the worst of each time over the corners and the block's size."""
    found = {
        "violations": figures[("routing_drc", None)] + figures[("antenna_nets", None)],
        "sync_cells": figures[("sync_cells", None)],
        "setup_slack_ns": min(figures[("setup_slack_ns", corner)] for corner in CORNERS),
        "hold_slack_ns": min(figures[("hold_slack_ns", corner)] for corner in CORNERS),
        "ready_delay_ns": max(figures[("ready_delay_ns", corner)] for corner in CORNERS),
        "ready_slack_ns": min(figures[("ready_slack_ns", corner)] for corner in CORNERS),
    }
    found.update({name: figures[(name, None)] for name in SIZES})
    found["utilisation_pct"] = 100 * found["cell_area_um2"] / (found["core_width_um"] * found["core_height_um"])
    return found

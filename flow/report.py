# Stock flow figures

import math
import re

CORNERS = ("slow", "fast")
COUNTS = ("routing_drc", "antenna_nets")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# A slack this large is the timer's infinity, which means the corner timed no path.
LARGEST_SLACK_NS = 1e3

LINE = re.compile(r"(\w+)((?:\s+\w+)?)\s+(\S+)")


class ReportError(Exception):
    pass


def read(text):
    """Return the counts and the slack of each corner from the figures report."""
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

    expected = [(name, None) for name in COUNTS]
    expected += [(name, corner) for name in SLACKS for corner in CORNERS]
    unknown = set(found) - set(expected)
    if unknown:
        raise ReportError(f"unexpected figure {' '.join(filter(None, sorted(unknown)[0]))}")

    figures = {}
    for key in expected:
        label = " ".join(filter(None, key))
        if key not in found:
            raise ReportError(f"the report has no {label}")
        text_value = found[key]
        if key[1] is None:
            if not text_value.isdigit():
                raise ReportError(f"{label} reads '{text_value}', which is no count")
            figures[key] = int(text_value)
        else:
            try:
                value = float(text_value)
            except ValueError:
                raise ReportError(f"{label} reads '{text_value}', which is no number") from None
            if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                raise ReportError(f"{label} is {text_value}, so the corner timed no path")
            figures[key] = value
    return figures


def summary(figures):
    """Return the violations and the worst setup and hold slack over the corners."""
    return {
        "violations": sum(figures[(name, None)] for name in COUNTS),
        "setup_slack_ns": min(figures[("setup_slack_ns", corner)] for corner in CORNERS),
        "hold_slack_ns": min(figures[("hold_slack_ns", corner)] for corner in CORNERS),
    }

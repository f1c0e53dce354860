# Trim code search

import dataclasses
import math

TARGET_A = 5e-6
BITS = 5
LOWEST_CODE = 0
HIGHEST_CODE = (1 << BITS) - 1
MID_CODE = 1 << (BITS - 1)


@dataclasses.dataclass
class Trim:
    code: int
    current: float
    measured: dict


def error_pct(current):
    return 100 * abs(current / TARGET_A - 1)


def worst_error_pct(currents):
    currents = list(currents)
    if not currents:
        raise ValueError("no output current to judge")
    return max(error_pct(current) for current in currents)


def find_code(measure, log=None):
    """Return the code whose current is nearest the target.

    measure(code) gives ISNK0 in amperes. A higher code means a higher
    resistance and so a lower current.
    """
    measured = {}

    def current(code):
        if code not in measured:
            measured[code] = measure(code)
            if not math.isfinite(measured[code]):
                raise ValueError(f"code {code} gave no finite current")
            if log:
                log(f"code {code:2d}: {measured[code] * 1e6:.4f} uA")
        return measured[code]

    # successive approximation from the MSB
    code = LOWEST_CODE
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if current(trial) > TARGET_A:
            code = trial

    # Keep the nearer of the two codes around the target, because the
    # approximation alone can stop a whole step short.
    candidates = [code]
    if code < HIGHEST_CODE:
        candidates.append(code + 1)
    chosen = min(candidates, key=lambda candidate: abs(current(candidate) - TARGET_A))
    return Trim(chosen, measured[chosen], measured)

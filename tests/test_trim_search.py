# Trim search tests

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import search  # noqa: E402

UNIT_OHM = 3.87e3
VREF = 1.2


def ladder(factor=1.0):
    """ISNK0 of an ideal V-to-I stage with the resistor corner scaled by factor."""
    return lambda code: VREF / (factor * (46 + code) * UNIT_OHM)


def linear(crossing, step=0.08e-6):
    """A current that falls by step per code and meets the target at a fractional code."""
    return lambda code: search.TARGET_A + step * (crossing - code)


def nearest(measure):
    return min(range(search.HIGHEST_CODE + 1), key=lambda code: abs(measure(code) - search.TARGET_A))


class Counting:
    def __init__(self, measure):
        self.measure = measure
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.measure(code)


# known current

def test_typical_ladder_lands_on_the_mid_code():
    measure = Counting(ladder())
    trim = search.find_code(measure)
    print(f"typical: code {trim.code}, {trim.current * 1e6:.4f} uA")
    assert trim.code == 16
    assert trim.current == pytest.approx(1.2 / (62 * UNIT_OHM), rel=1e-12)
    assert search.error_pct(trim.current) < 0.03
    assert measure.codes[0] == search.MID_CODE
    assert len(set(measure.codes)) == len(measure.codes) <= search.BITS + 2


def test_measured_holds_every_code_tried():
    measure = Counting(ladder())
    trim = search.find_code(measure)
    assert sorted(trim.measured) == sorted(measure.codes)
    assert trim.measured[search.MID_CODE] == ladder()(search.MID_CODE)


# both search directions

def test_low_resistance_corner_needs_a_high_code():
    trim = search.find_code(ladder(0.9))
    print(f"bcs: code {trim.code}, {trim.current * 1e6:.4f} uA")
    assert trim.code == 23
    assert search.error_pct(trim.current) == pytest.approx(100 * abs(1.2 / (0.9 * 69 * UNIT_OHM) / 5e-6 - 1))


def test_high_resistance_corner_needs_a_low_code():
    trim = search.find_code(ladder(1.1))
    print(f"wcs: code {trim.code}, {trim.current * 1e6:.4f} uA")
    assert trim.code == 10
    assert search.error_pct(trim.current) < 0.7


# a current between two codes

def test_nearer_code_above_the_target_is_kept():
    trim = search.find_code(linear(12.3))
    assert trim.code == 12
    assert trim.current > search.TARGET_A


def test_nearer_code_below_the_target_is_kept():
    # A plain approximation stops on 12 here, a whole step short.
    trim = search.find_code(linear(12.7))
    assert trim.code == 13
    assert trim.current < search.TARGET_A


def test_exact_hit_is_kept():
    trim = search.find_code(linear(9.0))
    assert trim.code == 9
    assert trim.current == search.TARGET_A


@pytest.mark.parametrize("crossing", [0.2, 0.8, 3.4, 7.6, 15.3, 15.7, 16.4, 24.6, 29.1, 30.8])
def test_search_agrees_with_an_exhaustive_scan(crossing):
    measure = linear(crossing)
    trim = search.find_code(measure)
    print(f"crossing {crossing}: code {trim.code}")
    assert trim.code == nearest(measure)


@pytest.mark.parametrize("factor", [0.86, 0.9, 0.95, 1.0, 1.05, 1.1, 1.2])
def test_ladder_search_agrees_with_an_exhaustive_scan(factor):
    measure = ladder(factor)
    assert search.find_code(measure).code == nearest(measure)


# ends of the range

def test_current_above_the_target_at_every_code_ends_at_the_top():
    trim = search.find_code(linear(40))
    assert trim.code == search.HIGHEST_CODE == 31
    assert search.error_pct(trim.current) == pytest.approx(100 * 9 * 0.08e-6 / 5e-6)


def test_current_below_the_target_at_every_code_ends_at_the_bottom():
    trim = search.find_code(linear(-8))
    assert trim.code == search.LOWEST_CODE == 0
    assert search.error_pct(trim.current) == pytest.approx(100 * 8 * 0.08e-6 / 5e-6)


def test_resistor_far_low_ends_at_the_top():
    trim = search.find_code(ladder(0.7))
    assert trim.code == 31
    assert trim.current == pytest.approx(1.2 / (0.7 * 77 * UNIT_OHM))


# errors of the outputs

def test_error_is_relative_to_five_microamperes():
    assert search.error_pct(5.5e-6) == pytest.approx(10)
    assert search.error_pct(4.5e-6) == pytest.approx(10)
    assert search.error_pct(10e-6) == pytest.approx(100)
    assert search.error_pct(5e-6) == 0


def test_worst_of_eight_takes_the_largest_error_high_first():
    currents = [5.3e-6, 4.9e-6, 5.0e-6, 5.05e-6, 4.98e-6, 5.01e-6, 4.97e-6, 5.02e-6]
    assert search.worst_error_pct(currents) == pytest.approx(6)
    assert search.worst_error_pct(reversed(currents)) == pytest.approx(6)


def test_worst_of_eight_takes_the_largest_error_low_first():
    currents = [5.1e-6, 4.7e-6, 5.0e-6, 5.05e-6, 4.98e-6, 5.01e-6, 4.97e-6, 5.02e-6]
    assert search.worst_error_pct(currents) == pytest.approx(6)
    assert search.worst_error_pct(reversed(currents)) == pytest.approx(6)


def test_worst_of_eight_is_not_the_largest_current():
    currents = [5.2e-6, 4.6e-6, 5.0e-6, 5.0e-6, 5.0e-6, 5.0e-6, 5.0e-6, 5.0e-6]
    assert search.worst_error_pct(currents) == pytest.approx(8)


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        search.worst_error_pct([])


# failed measurements

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_current_stops_the_search(bad):
    with pytest.raises(ValueError):
        search.find_code(lambda code: bad if code == 24 else ladder()(code))


def test_measurement_failure_propagates():
    def broken(code):
        raise RuntimeError("simulator down")

    with pytest.raises(RuntimeError):
        search.find_code(broken)

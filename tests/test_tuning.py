import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from puttank.tuning import TuningError, local_kvco, search, vtune_at  # noqa: E402


def band(top, step):
    return lambda code: top - code * step


def test_search_finds_the_code_nearest_the_target():
    # 2.75 GHz falling 30 MHz a code: 2.5 GHz lies between code 8 (2.51) and code 9 (2.48)
    assert search(band(2.75e9, 30e6)) == 8


def test_search_takes_the_neighbour_when_closer():
    # code 8 at 2.52, code 9 at 2.49: the neighbour is closer
    assert search(band(2.76e9, 30e6)) == 9


def test_search_keeps_the_found_code_on_a_tie():
    frequencies = {code: 2.74e9 - 30e6 * code for code in range(16)}
    frequencies[9] = 2.5e9 - (frequencies[8] - 2.5e9)
    assert search(frequencies.__getitem__) == 8


def test_search_stays_inside_the_band():
    assert search(band(3.5e9, 10e6)) == 15
    assert search(band(2.4e9, 10e6)) == 0


def test_search_counts_each_code_it_asks_for():
    asked = []

    def frequency(code):
        asked.append(code)
        return 2.75e9 - code * 30e6

    search(frequency)
    assert asked[:4] == [8, 12, 10, 9]


def test_local_kvco_of_a_straight_line():
    volts = np.arange(0.3, 0.95, 0.1)
    slopes = local_kvco(volts, 2.4e9 + 100e6 * volts, (0.4, 0.8))
    assert len(slopes) == 4
    assert np.allclose(slopes, 100e6)


@pytest.mark.parametrize("curvature", [+150e6, -150e6])
def test_local_kvco_extremes_in_both_orders(curvature):
    volts = np.arange(0.3, 0.95, 0.1)
    frequency = 2.4e9 + 100e6 * volts + curvature * volts ** 2
    slopes = local_kvco(volts, frequency, (0.4, 0.8))
    low, high = sorted([100e6 + curvature * 0.9, 100e6 + curvature * 1.5])
    assert slopes.min() == pytest.approx(low, rel=1e-6)
    assert slopes.max() == pytest.approx(high, rel=1e-6)


def test_local_kvco_rejects_mismatched_or_unordered_input():
    with pytest.raises(TuningError):
        local_kvco([0.3, 0.4], [2.4e9], (0.4, 0.8))
    with pytest.raises(TuningError):
        local_kvco([0.4, 0.3, 0.5], [2.4e9, 2.41e9, 2.42e9], (0.3, 0.5))
    with pytest.raises(TuningError):
        local_kvco([0.1, 0.2], [2.4e9, 2.41e9], (0.4, 0.8))


def test_vtune_at_a_straight_line():
    volts = np.arange(0.3, 0.95, 0.1)
    assert vtune_at(volts, 2.44e9 + 100e6 * volts) == (pytest.approx(0.6), False)


def test_vtune_at_takes_the_rising_crossing_before_a_turnover():
    volts = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    frequency = [2.46e9, 2.48e9, 2.50e9, 2.52e9, 2.53e9, 2.51e9, 2.49e9]
    assert vtune_at(volts, frequency) == (pytest.approx(0.5), False)


def test_vtune_at_extends_when_the_target_is_not_reached():
    volts = [0.3, 0.4, 0.5]
    crossing, extended = vtune_at(volts, [2.40e9, 2.42e9, 2.44e9])
    assert extended
    assert crossing == pytest.approx(0.8)


def test_vtune_at_fails_on_a_curve_that_never_rises():
    with pytest.raises(TuningError):
        vtune_at([0.3, 0.4, 0.5], [2.5e9, 2.49e9, 2.48e9])

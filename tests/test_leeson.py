import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from puttank.leeson import (BOLTZMANN, carrier_power, dbc, equivalent_corner, flicker_corner, leeson,  # noqa: E402
                            noise_factor, sensitivity, upconverted)

T = 300.0


def test_noise_factor_of_a_pair_as_noisy_as_the_tank_is_two():
    g_tank = 6.4e-3
    assert noise_factor(2 * BOLTZMANN * T * g_tank, g_tank, T) == pytest.approx(2.0)


def test_flicker_corner_of_a_known_one_over_f():
    white = 1e-22
    # 1/f density 100 times the white level at 10 kHz meets it at 1 MHz
    assert flicker_corner(101 * white, white, 1e4) == pytest.approx(1e6)


def test_flicker_corner_is_zero_below_the_white_level():
    assert flicker_corner(0.5e-22, 1e-22, 1e4) == 0.0


def test_carrier_power_of_one_volt_peak():
    # 1 V differential peak across 2/G = 500 Ohm is 1 mW
    assert carrier_power(1.0, 4e-3) == pytest.approx(1e-3)


def test_leeson_known_answer():
    # F 2, 1 mW, Q 5, 2.5 GHz, 1 MHz, no flicker: 2FkT/P * (f0/(2 Q fm))^2
    expected = 2 * 2 * BOLTZMANN * T / 1e-3 * (1 + (2.5e9 / (2 * 5 * 1e6)) ** 2)
    value = leeson(1e6, 2.5e9, 5, 2, 1e-3, 0.0, T)
    assert value == pytest.approx(expected)
    assert dbc(value) == pytest.approx(-119.8, abs=0.1)


@pytest.mark.parametrize("name, change, step_db", [
    ("factor", {"factor": 4}, 3.01),
    ("power", {"power": 0.5e-3}, 3.01),
    ("q", {"q_loaded": 10}, -6.02),
    ("corner", {"corner": 1e6}, 3.01),
])
def test_leeson_moves_by_the_right_step(name, change, step_db):
    base = {"offset": 1e6, "f0": 2.5e9, "q_loaded": 5, "factor": 2, "power": 1e-3, "corner": 0.0, "temperature": T}
    moved = dict(base, **change)
    assert dbc(leeson(**moved)) - dbc(leeson(**base)) == pytest.approx(step_db, abs=0.01)


def test_upconverted_of_the_design_review_case():
    # 56 nV/rtHz on a 100 MHz/V tuning node gives -108 dBc/Hz at 1 MHz
    assert dbc(upconverted(56e-9 ** 2, 100e6, 1e6)) == pytest.approx(-108.0, abs=0.1)


def test_upconverted_known_answer():
    # 1e-18 A^2/Hz at 50 kHz/uA: 1e-18 * (5e10)^2 / (2 * 1e12)
    assert upconverted(1e-18, 5e10, 1e6) == pytest.approx(1.25e-9, rel=1e-9)


def test_upconverted_grows_twenty_db_a_decade_of_slope():
    assert dbc(upconverted(1e-15, 1e9, 1e6)) - dbc(upconverted(1e-15, 1e8, 1e6)) == pytest.approx(20.0)
    assert not math.isclose(upconverted(1e-15, 2e8, 1e6), 2 * upconverted(1e-15, 1e8, 1e6))


def test_sensitivity_of_an_offset():
    # 50 uA that lowers the frequency by 2 MHz is -4e10 Hz/A
    assert sensitivity(2.498e9, 2.5e9, 50e-6) == pytest.approx(-4e10)


def test_equivalent_corner_gives_back_the_total():
    white = leeson(1e6, 2.5e9, 5, 2, 1e-3, 0.0, T)
    corner = equivalent_corner(3 * white, white, 1e6)
    assert corner == pytest.approx(3e6)
    assert leeson(1e6, 2.5e9, 5, 2, 1e-3, corner, T) == pytest.approx(4 * white)


@pytest.mark.parametrize("call", [
    lambda: sensitivity(2.5e9, 2.5e9, 0.0),
    lambda: sensitivity(float("nan"), 2.5e9, 1e-6),
    lambda: upconverted(-1e-18, 5e10, 1e6),
    lambda: upconverted(None, 5e10, 1e6),
    lambda: upconverted(1e-18, 5e10, 0.0),
    lambda: noise_factor(1e-22, 0.0, T),
    lambda: carrier_power(float("inf"), 4e-3),
    lambda: leeson(1e6, 2.5e9, 5, 2, "1e-3", 0.0, T),
    lambda: dbc(0.0),
])
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from puttank import model  # noqa: E402
from puttank.model import Calibration, Case, ModelError, Response  # noqa: E402

STEP_V = 0.0095


def level_figures(vdd=1.2, low=0.36, high=0.6):
    figures = {"vdd_v": vdd, "tap_v_l1": low, "tap_v_l0": high}
    figures.update({f"vvar_v_t{trim}": 0.8 + STEP_V * (trim - 8) for trim in range(16)})
    return figures


def levels(vdd=1.2):
    return model.Levels(vdd, (0.3, 0.5), tuple(STEP_V * (trim - 8) for trim in range(16)))


# TRIM AND CLAMP LEVELS

def test_levels_give_taps_over_vdd_and_shifts_against_the_middle_trim():
    found = model.read_levels(level_figures())
    assert found.taps == pytest.approx((0.3, 0.5))
    assert found.shifts[8] == 0
    assert found.shifts[15] == pytest.approx(7 * STEP_V)
    assert found.shifts[0] == pytest.approx(-8 * STEP_V)


def test_levels_fail_without_a_trim_code():
    figures = level_figures()
    del figures["vvar_v_t3"]
    with pytest.raises(ModelError, match="vvar_v_t3"):
        model.read_levels(figures)


@pytest.mark.parametrize("low, high", [(0.6, 0.36), (0.36, 1.3)])
def test_levels_fail_on_taps_that_are_not_two_rising_levels(low, high):
    with pytest.raises(ModelError, match="taps"):
        model.read_levels(level_figures(low=low, high=high))


def test_levels_deck_sets_each_trim_code_on_its_own_bias_block():
    deck = model.levels_deck().splitlines()
    # t0 t1 t2 t3, t3 the MSB
    assert any(line.startswith("Xbias_t8 iref_t8 high low low low low high ") for line in deck)
    assert any(line.startswith("Xbias_t5 iref_t5 high low high low high low ") for line in deck)
    assert "Xclamp_l1 high high tap_l1 vdd vddd 0 clamp" in deck


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_grid_holds_both_taps_and_every_effective_vtune(vdd):
    grid = np.array(model.tuning_grid(levels(vdd)))
    for tap in (0.3 * vdd, 0.5 * vdd):
        assert np.min(np.abs(grid - tap)) < 1e-12
    assert np.all(np.diff(grid) <= model.VTUNE_STEP_V + 1e-12)
    assert grid[0] <= min(0.3, 0.3 * vdd) - 7 * STEP_V
    assert grid[-1] >= 0.9 + 8 * STEP_V


def test_grid_of_more_points_than_the_reader_holds_fails(monkeypatch):
    monkeypatch.setattr(model, "VTUNE_STEP_V", 0.01)
    with pytest.raises(ModelError, match="vtune points"):
        model.tuning_grid(levels())


# DECKS

def test_pair_deck_runs_free_from_the_operating_point():
    table, timing = model.grid_decks((0.36, 0.6))["pair_s1"]
    deck = model.driven_deck(table, "pair.txt", timing).splitlines()
    assert [line for line in deck if line.startswith("tran ")] == ["tran 4e-12 6.4e-09 4.4e-09 4e-12"]
    assert not any(line.startswith(".ic") for line in deck)


def test_common_terms_sit_on_both_sides_at_full_amplitude():
    case = model.Case("tuning", 1.2, 2.5e9, 0.4, ((3, 0.1, 120.0),), ((2, 0.006, -145.0),))
    lines = model.drive("a", case)
    common = [line for line in lines if " 5e+09 " in line]
    assert len(common) == 2 and all(" 0.006 " in line for line in common)
    assert [line.split()[2] for line in common] == ["hap1", "han1"]
    assert model.drive("a", case._replace(common=()))[0] == lines[0]


def test_tuning_deck_starts_its_gates_mirrored_about_their_bias():
    deck = model.driven_deck(model.tuning_cases(0, (0.36, 0.6)), "tuning.txt", model.TUNING_TIMING).splitlines()
    first, measured = [index for index, line in enumerate(deck) if line.startswith("tran ")]
    correction = deck.index("let start = 2 * $g0 - mean0")
    assert deck.index("op") < first < correction < measured
    assert "v(xtt0v1.gn)={g3}" in next(line for line in deck if line.startswith(".ic"))
    assert "Xtt0v1 bt0v1p bt0v1n vtt0v1 vvar_tuning 0 vddd low tuning" in deck


# FUNDAMENTALS

def test_harmonic_reads_a_period_that_is_not_a_whole_number_of_steps():
    frequency = 2.65e9
    time = np.arange(0, 3.6e-9 + 1e-15, 4e-12)
    signal = 0.5 + 0.6 * np.cos(2 * np.pi * frequency * time + 0.3) + 0.3 * np.cos(6 * np.pi * frequency * time)
    found = model.harmonic(time, signal, frequency)
    # a window cut at the nearest sample reads 2.4e-5 high, and 2.6e-5 rad late
    assert abs(found) == pytest.approx(0.6, rel=1e-5)
    assert np.angle(found) == pytest.approx(0.3, abs=1e-5)


# HARMONIC BALANCE

def test_broyden_maps_the_last_step_onto_the_change_of_the_residual():
    jacobian = np.diag([1 + 2j, 3 - 1j])
    change, residual_change = np.array([0.1 + 0.2j, -0.05j]), np.array([0.3 - 0.1j, 0.2 + 0.4j])
    assert model.broyden(jacobian, change, residual_change) @ change == pytest.approx(residual_change)


def test_broyden_steps_solve_a_coupled_linear_balance():
    # a strong coupling between the harmonics, which the diagonal start leaves out
    system = np.array([[2 + 1j, 0.8 - 0.3j], [0.6 + 0.5j, 3 - 2j]])
    target = np.array([0.1 + 0.05j, -0.02 + 0.03j])
    value, jacobian, previous = np.zeros(2, complex), np.diag(np.diag(system)), None
    for _ in range(6):
        residual = system @ value - target
        if previous is not None:
            jacobian = model.broyden(jacobian, value - previous[0], residual - previous[1])
        previous = value, residual
        value = value - np.linalg.solve(jacobian, residual)
    assert value == pytest.approx(np.linalg.solve(system, target), abs=1e-9)


# PARAMETERS

def synthetic():
    """Parameters of a plain tank: 2 nH, about 2 pF per side, a pair whose loss falls with swing."""
    small = {"g_coil": 0.0, "b_coil": -1 / (2 * np.pi * model.DRIVE_HZ * 2e-9), "g_wire": 0.0, "b_wire": 0.0}
    for code in model.BIT_CODES:
        small[f"g_k{code}"], small[f"b_k{code}"] = 0.0, 2 * np.pi * model.DRIVE_HZ * (15 + 2 * code) * 20e-15
    found = model.Levels(1.2, (0.3, 0.5), tuple(STEP_V * (trim - 8) for trim in range(16)))
    grid = model.tuning_grid(found)
    driven = {}
    for index, swing in enumerate(model.SWINGS_V):
        driven[f"p{index}"] = Response(-4e-3 + 8e-3 * (swing - 0.7), 600e-15, (2e-3 * swing ** 3 + 0j, 0j))
        driven[f"u{index}"] = Response(0.0, 20e-15, (0j, 0j))
        for point, vtune in enumerate(grid):
            driven[f"t{index}v{point}"] = Response(1e-3 * (1 - vtune), 700e-15 - 100e-15 * vtune,
                                                   (-1e-3 * (1 - vtune) * swing ** 3 + 0j, 0j))
    return model.Parameters(driven, small, found, grid)


def test_the_level_terms_reach_every_trim_at_both_taps():
    found = synthetic()
    low, high = found.levels.tap_vtunes()
    reached = sorted(tap - shift for tap in (low, high) for shift in found.levels.shifts)
    assert found.level_vtunes == pytest.approx(reached)
    assert low in found.level_vtunes and high in found.level_vtunes


def test_level_grid_drops_a_point_that_two_trims_share():
    shifts = tuple(0.02 * (trim - 8) for trim in range(16))  # trims 12 apart take one tap onto the other
    grid = model.level_grid(model.Levels(1.2, (0.3, 0.5), shifts))
    assert len(grid) == 28 and all(np.diff(grid) > 1e-9)


def test_refined_table_adds_midpoints_that_a_cubic_meets():
    grid = np.linspace(0.2, 1.0, 9)
    table = np.stack([np.stack([grid ** 3 - grid, 2 * grid], axis=1)] * 2)
    points, values = model.refined(grid, table)
    assert len(points) == 17 and points[::2] == pytest.approx(grid)
    points = np.array(points)
    assert values[1, :, 0] == pytest.approx(points ** 3 - points)
    assert values[0, :, 1] == pytest.approx(2 * points)


def test_tuning_table_holds_the_run_points_and_their_midpoints():
    found = synthetic()
    runs = model.tuning_grid(found.levels)
    assert len(found.vtunes) == 2 * len(runs) - 1
    assert found.vtunes[::2] == pytest.approx(runs)


def test_harmonic_term_meets_its_tap_values_and_goes_with_the_third_current():
    found = synthetic()
    found.set_harmonic(np.array([[-1e-4, -2e-4], [-3e-4, -4e-4]]), np.array([[10e-15, 12e-15], [4e-15, 5e-15]]))
    low, high = found.tap_vtunes
    assert found.harmonic_at(0, low) == pytest.approx(10e-15)
    assert found.harmonic_at(15, high) == pytest.approx(5e-15)
    assert found.harmonic_g_at(15, low) == pytest.approx(-3e-4)
    outer = found.level_vtunes[0]
    assert found.harmonic_at(0, outer) == pytest.approx(10e-15 * found.third_current(0, outer) / found.third_current(0, low))
    assert abs(found.harmonic_at(0, outer) - 10e-15) > 0.1e-15
    middle = (low + high) / 2
    inside = min(found.level_vtunes, key=lambda vtune: abs(vtune - middle))
    weight = (inside - low) / (high - low)
    assert found.harmonic_at(0, inside) == pytest.approx(found.third_current(0, inside) * (
        (1 - weight) * 10e-15 / found.third_current(0, low) + weight * 12e-15 / found.third_current(0, high)))
    assert found.harmonic_at(15, 2.0) == found.harmonic_at(15, found.level_vtunes[-1])


def test_a_trim_is_a_shift_of_the_vtune_axis():
    found = synthetic()
    assert found.law(5, 0.6, trim=15) == pytest.approx(found.law(5, 0.6 - 7 * STEP_V))
    assert found.law(5, 0.6, trim=15) < found.law(5, 0.6) < found.law(5, 0.6, trim=0)


def test_written_records_carry_both_clamp_levels_and_every_trim(tmp_path):
    found = synthetic()
    found.set_harmonic(np.zeros((2, 2)), np.array([[0.0, 1e-15], [0.0, 1e-15]]))
    found.write(tmp_path / "model.txt")
    records = {}
    for line in (tmp_path / "model.txt").read_text().splitlines():
        name, *values = line.split()
        records.setdefault(name, []).append(values)
    assert records["level_grid_v"][0][0] == "32"
    grid = [float(value) for value in records["level_grid_v"][0][1:]]
    assert grid == pytest.approx(sorted(tap - STEP_V * (trim - 8) for tap in (0.36, 0.6) for trim in range(16)))
    assert [float(value) for value in records["tap_ratio"][0]] == [0.3, 0.5]
    assert [int(row[0]) for row in records["trim_shift_v"]] == list(range(16))
    assert float(records["trim_shift_v"][15][1]) == pytest.approx(7 * STEP_V)
    assert all(len(row) == 33 for row in records["swing_v"] + records["harmonic_f"])
    assert [float(records["harmonic_f"][3][1 + grid.index(tap)]) for tap in (0.36, 0.6)] == pytest.approx([0.0, 1e-15])
    points = int(records["vtune_grid_v"][0][0])
    assert [len(row) for row in records["tuning_f"]] == [points + 1] * len(model.SWINGS_V)


# THE MODEL'S PRINTED LINES

POINTS = [(0, 0.6, 1.0, 8), (15, 0.53, 1.0, 15)]


def test_points_read_the_frequency_of_each_point():
    lines = ["point 0 0.600000 1.000000 8 2.650000000e+09 1.9e-12",
             "point 15 0.530000 1.000000 15 2.310000000e+09 2.4e-12"]
    assert model.read_points(lines, POINTS) == [2.65e9, 2.31e9]


@pytest.mark.parametrize("last", ["point 15 0.530000 1.000000 8 2.31e9 2.4e-12", "point 15 0.530000 1.000000 15 nan?",
                                  None])
def test_points_fail_on_a_wrong_or_missing_line(last):
    lines = ["point 0 0.600000 1.000000 8 2.650000000e+09 1.9e-12"] + ([last] if last else [])
    with pytest.raises(ModelError):
        model.read_points(lines, POINTS)


CALIBRATION = ["draw 0 0.980000 6 9 2.45e9 2.56e9 1 1800", "slope 1 1210 2400",
               "draw 1 1.030000 8 7 2.52e9 2.61e9 0 1900", "slope 0 1150 2360", "done"]


def test_calibrations_pair_each_draw_with_its_slope_count():
    found = model.read_calibrations(CALIBRATION, [0.98, 1.03])
    assert found[0] == Calibration(0.98, 6, 9, 2.45e9, 2.56e9, True, 1800, (1150, 2360))
    assert found[1].held is False
    assert found[1].slope_counts == (1210, 2400)


@pytest.mark.parametrize("index, line", [(1, None), (2, "draw 1 1.030000 8 7 2.52e9 2.61e9 yes 1900"),
                                         (0, "draw 0 0.980000 6 16 2.45e9 2.56e9 1 1800"),
                                         (0, "draw 0 0.990000 6 9 2.45e9 2.56e9 1 1800")])
def test_calibrations_fail_on_a_missing_or_garbled_line(index, line):
    lines = list(CALIBRATION)
    if line is None:
        del lines[index]
    else:
        lines[index] = line
    with pytest.raises(ModelError):
        model.read_calibrations(lines, [0.98, 1.03])

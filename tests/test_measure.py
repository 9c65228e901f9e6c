# ==============================================================================
# test_measure.py   Known-answer tests of the loop measurements
# ==============================================================================
import math
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from squedge.measure import (  # noqa: E402
    code_correction, settled_tail, withheld, start_drift,
    crossings, edges_per_interval, grid_jumps, quiet_offset, judge_lock, mean_power_mw, ratios,
    read_wrdata, ref_spur_dbc, sign_order, edge_advances, step_mismatch_pct, trim_step_mismatch_pct, periods_after,
    period_deviations, last_in_windows, follow_delays, trim_threshold, line_step, settled_code,
)

PS = 1e-12
NS = 1e-9
F_REF = 40e6
F_OUT = 450e6
T_OUT = 1 / F_OUT


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------
NAMES = ["v(a)", "v(b)", "i(v1)"]


@pytest.mark.parametrize("case", ["measure_wrdata_pairs.txt", "measure_wrdata_single.txt"])
def test_wrdata_layouts(case):
    waves = read_wrdata(CASES / case, NAMES)
    assert list(waves) == NAMES
    t, a = waves["v(a)"]
    _, b = waves["v(b)"]
    _, current = waves["i(v1)"]
    assert t.size == 58 and t[0] == 0 and t[-1] == pytest.approx(1 * NS)
    assert a.max() == pytest.approx(1.0)
    assert b[1] == pytest.approx(9.990009990010e-07)
    assert current[1] == pytest.approx(-9.990009990010e-07)


def test_wrdata_layouts_agree():
    pairs = read_wrdata(CASES / "measure_wrdata_pairs.txt", NAMES)
    single = read_wrdata(CASES / "measure_wrdata_single.txt", NAMES)
    for name in NAMES:
        np.testing.assert_array_equal(pairs[name][0], single[name][0])
        np.testing.assert_array_equal(pairs[name][1], single[name][1])


def test_wrdata_names_follow_column_order():
    swapped = read_wrdata(CASES / "measure_wrdata_single.txt", ["v(b)", "v(a)", "i(v1)"])
    straight = read_wrdata(CASES / "measure_wrdata_single.txt", NAMES)
    np.testing.assert_array_equal(swapped["v(b)"][1], straight["v(a)"][1])
    np.testing.assert_array_equal(swapped["v(a)"][1], straight["v(b)"][1])


def test_wrdata_pulse_edges():
    t, a = read_wrdata(CASES / "measure_wrdata_pairs.txt", NAMES)["v(a)"]
    assert crossings(t, a, 0.5, "rise") == pytest.approx([50 * PS], abs=0.1 * PS)
    assert crossings(t, a, 0.5, "fall") == pytest.approx([550 * PS], abs=0.1 * PS)


@pytest.mark.parametrize("case, names", [
    ("measure_wrdata_missing.txt", NAMES),
    ("measure_wrdata_empty.txt", NAMES),
    ("measure_wrdata_text.txt", NAMES),
    ("measure_wrdata_nan.txt", NAMES),
    ("measure_wrdata_ragged.txt", NAMES),
    ("measure_wrdata_repeated.txt", ["v(x)", "v(y)"]),
    ("measure_wrdata_pairs.txt", ["v(a)", "v(b)"]),
    ("measure_wrdata_single.txt", ["v(a)"]),
    ("measure_wrdata_single.txt", ["v(a)", "v(a)", "i(v1)"]),
    ("measure_wrdata_single.txt", []),
])
def test_wrdata_rejects(case, names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case, names)


def test_wrdata_rejects_blank_inf_and_backwards(tmp_path):
    blank = tmp_path / "blank.txt"
    blank.write_text("  \n\n")
    infinite = tmp_path / "inf.txt"
    infinite.write_text(" 0 0.1\n 1e-12 inf\n")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n")
    single_row = tmp_path / "row.txt"
    single_row.write_text(" 0 0.1\n")
    for path in (blank, infinite, backwards, single_row):
        with pytest.raises(ValueError):
            read_wrdata(path, ["v(x)"])


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------
def trapezoid():
    corners_t = np.array([0, 1.000, 1.040, 2.500, 2.560, 4.0]) * NS
    corners_v = np.array([0, 0, 0.86, 0.86, 0, 0])
    extra = np.linspace(0, 4 * NS, 37)[1:-1] + 3.3 * PS
    t = np.union1d(corners_t, extra)
    return t, np.interp(t, corners_t, corners_v)


def test_crossings_trapezoid():
    t, v = trapezoid()
    assert crossings(t, v, 0.43, "rise") == pytest.approx([1.020 * NS], abs=0.1 * PS)
    assert crossings(t, v, 0.43, "fall") == pytest.approx([2.530 * NS], abs=0.1 * PS)
    assert crossings(t, v, 0.43, "both") == pytest.approx([1.020 * NS, 2.530 * NS], abs=0.1 * PS)


def test_crossings_off_centre_level():
    t, v = trapezoid()
    assert crossings(t, v, 0.215, "rise") == pytest.approx([1.010 * NS], abs=0.1 * PS)
    assert crossings(t, v, 0.215, "fall") == pytest.approx([2.545 * NS], abs=0.1 * PS)


def test_crossings_falling_first():
    t, v = trapezoid()
    inverted = 0.86 - v
    assert crossings(t, inverted, 0.43, "fall") == pytest.approx([1.020 * NS], abs=0.1 * PS)
    assert crossings(t, inverted, 0.43, "rise") == pytest.approx([2.530 * NS], abs=0.1 * PS)


def test_crossings_sine():
    rng = np.random.default_rng(7)
    steps = np.full(4000, T_OUT / 200) * rng.uniform(0.7, 1.3, 4000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    v = 0.43 + 0.43 * np.sin(2 * np.pi * F_OUT * t + 0.3)
    level = 0.6
    angle = math.asin((level - 0.43) / 0.43)
    omega = 2 * np.pi * F_OUT
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    expected_rises = (angle - 0.3) / omega + T_OUT * np.arange(rises.size)
    expected_falls = (np.pi - angle - 0.3) / omega + T_OUT * np.arange(falls.size)
    assert rises.size >= 18 and falls.size >= 18
    np.testing.assert_allclose(rises, expected_rises, rtol=0, atol=0.1 * PS)
    np.testing.assert_allclose(falls, expected_falls, rtol=0, atol=0.1 * PS)


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 0.43, 0.86, 0.43, 0.0])
    assert crossings(t, v, 0.43, "rise") == pytest.approx([1 * NS])
    assert crossings(t, v, 0.43, "fall") == pytest.approx([3 * NS])


def test_crossings_hysteresis_ignores_glitch():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * NS
    v = np.array([0, 0.86, 0.86, 0.40, 0.86, 0.86, 0, 0.46, 0])
    assert crossings(t, v, 0.43, "rise").size == 3
    assert crossings(t, v, 0.43, "rise", hysteresis=0.2) == pytest.approx([0.5 * NS])
    assert crossings(t, v, 0.43, "fall", hysteresis=0.2) == pytest.approx([5.5 * NS])


def test_crossings_hysteresis_takes_last_crossing():
    t = np.array([0, 1, 2, 3, 4, 5]) * NS
    v = np.array([0, 0.45, 0.41, 0.45, 0.86, 0.86])
    assert crossings(t, v, 0.43, "rise").size == 2
    assert crossings(t, v, 0.43, "rise", hysteresis=0.2) == pytest.approx([2.5 * NS])


def test_crossings_min_spacing():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9]) * NS
    v = np.array([0, 1, 0, 1, 0, 0, 0, 1, 0, 0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx(np.array([0.5, 2.5, 6.5]) * NS)
    assert crossings(t, v, 0.5, "rise", min_spacing=3 * NS) == pytest.approx(
        np.array([0.5, 6.5]) * NS)
    assert crossings(t, v, 0.5, "both", min_spacing=3 * NS) == pytest.approx(
        np.array([0.5, 1.5, 6.5, 7.5]) * NS)


def test_crossings_none():
    t = np.linspace(0, 1 * NS, 11)
    assert crossings(t, np.full(11, 0.2), 0.43).size == 0


@pytest.mark.parametrize("t, v, kwargs", [
    ([0, 1, 2], [0, 1], {}),
    ([0], [0], {}),
    ([0, 1, 2], [0, np.nan, 1], {}),
    ([0, np.nan, 2], [0, 1, 0], {}),
    ([0, 2, 1], [0, 1, 0], {}),
    ([0, 1, 1], [0, 1, 0], {}),
    ([0, 1, 2], ["0", "x", "1"], {}),
    ([0, 1, 2], [0, 1, 0], {"edge": "up"}),
    ([0, 1, 2], [0, 1, 0], {"hysteresis": -0.1}),
    ([0, 1, 2], [0, 1, 0], {"level": math.nan}),
])
def test_crossings_rejects(t, v, kwargs):
    arguments = {"level": 0.5, **kwargs}
    with pytest.raises(ValueError):
        crossings(t, v, **arguments)


# ------------------------------------------------------------------------------
# edges_per_interval
# ------------------------------------------------------------------------------
def train(periods):
    edges, time = [], 0.0
    for count in periods:
        edges.extend(time + T_OUT * np.arange(count))
        time += count * T_OUT
    return np.array(edges)


@pytest.mark.parametrize("periods", [[11, 12, 11, 11], [12, 11, 12, 12]])
def test_edges_per_interval_counts(periods):
    edges = train(periods)
    marks = np.concatenate(([0.0], np.cumsum(periods) * T_OUT)) - T_OUT / 2
    np.testing.assert_array_equal(edges_per_interval(edges, marks, T_OUT / 4), periods)


def test_edges_per_interval_closed_on_the_right():
    marks = [0.5, 1.5, 2.5]
    np.testing.assert_array_equal(edges_per_interval([2.0], marks, 0.5), [1, 0])
    np.testing.assert_array_equal(edges_per_interval([2.0], marks, -0.5), [0, 1])
    np.testing.assert_array_equal(edges_per_interval([1.0, 2.0, 3.0], marks), [1, 1])
    np.testing.assert_array_equal(edges_per_interval([], marks), [0, 0])


@pytest.mark.parametrize("edges, marks", [
    ([1, 2, 3], [0]),
    ([1, 3, 2], [0, 4]),
    ([1, 2, 3], [4, 0]),
    ([1, np.nan, 3], [0, 4]),
    ([1, 2, 3], [0, np.inf]),
])
def test_edges_per_interval_rejects(edges, marks):
    with pytest.raises(ValueError):
        edges_per_interval(edges, marks)


# ------------------------------------------------------------------------------
# ratios
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("fcw", ["10.6", Fraction(53, 5)])
def test_ratios_fractional(fcw):
    half, swap, residue, ratio = ratios(fcw, 5)
    np.testing.assert_array_equal(half, [0, 22, 43, 64, 85, 106])
    np.testing.assert_array_equal(swap, [0, 0, 1, 0, 1, 0])
    np.testing.assert_allclose(residue, [0, 0.8, 0.6, 0.4, 0.2, 0], atol=1e-12)
    np.testing.assert_array_equal(ratio, [11, 10, 11, 10, 11])


def test_ratios_integer():
    half, swap, residue, ratio = ratios(11, 16)
    np.testing.assert_array_equal(half, 22 * np.arange(17))
    assert not swap.any() and not residue.any()
    np.testing.assert_array_equal(ratio, np.full(16, 11))


def test_ratios_half_integer_order():
    _, swap, _, ratio = ratios("12.5", 4)
    np.testing.assert_array_equal(swap, [0, 1, 0, 1, 0])
    np.testing.assert_array_equal(ratio, [12, 13, 12, 13])


def test_ratios_word_and_start():
    word = Fraction(741_999, 2**16)
    half, swap, residue, ratio = ratios(word, 2**16)
    assert ratio.sum() == word * 2**16
    assert ratio.min() >= 10 and ratio.max() <= 13
    assert residue.min() >= 0 and residue.max() < 1
    np.testing.assert_array_equal(swap, half % 2)
    shifted = ratios(word, 5, start=3)
    np.testing.assert_array_equal(shifted[0], half[3:9])
    np.testing.assert_array_equal(shifted[3], ratio[3:8])


@pytest.mark.parametrize("fcw, cycles", [
    (0, 4), (-10.6, 4), (math.nan, 4), (math.inf, 4), ("ten", 4), (10.6, 0), (10.6, 2.5),
])
def test_ratios_rejects(fcw, cycles):
    with pytest.raises(ValueError):
        ratios(fcw, cycles)


# ------------------------------------------------------------------------------
# judge_lock
# ------------------------------------------------------------------------------
FLAG = [0] * 10 + [1] * 6
SWAPS = [0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0]
EXPECTED = [11, 10, 11, 10, 11] * 3


def test_judge_lock_pass():
    assert judge_lock(FLAG, EXPECTED, EXPECTED, SWAPS, 4) == (1, [])


@pytest.mark.parametrize("index", [4, 14])
def test_judge_lock_count_miss(index):
    counts = list(EXPECTED)
    counts[index] += 1
    verdict, reasons = judge_lock(FLAG, counts, EXPECTED, SWAPS, 4)
    assert verdict == 0
    assert reasons == [f"interval {index}: {counts[index]} edges, expected {EXPECTED[index]}"]


def test_judge_lock_count_miss_before_hold():
    counts = list(EXPECTED)
    counts[3] = 7
    assert judge_lock(FLAG, counts, EXPECTED, SWAPS, 4) == (1, [])
    assert judge_lock(FLAG, counts, EXPECTED, SWAPS, 3)[0] == 0


@pytest.mark.parametrize("flag, words", [
    ([0] * 16, "never rose"),
    ([0] * 10 + [1] * 5 + [0], "fell at cycle 15"),
    ([1] * 16, "high from the first cycle"),
])
def test_judge_lock_flag(flag, words):
    verdict, reasons = judge_lock(flag, EXPECTED, EXPECTED, SWAPS, 4)
    assert verdict == 0
    assert len(reasons) == 1 and words in reasons[0]


def test_judge_lock_relock_counts_from_last_rise():
    flag = [0] * 4 + [1] * 3 + [0] * 3 + [1] * 6
    assert judge_lock(flag, EXPECTED, EXPECTED, SWAPS, 4) == (1, [])


def test_judge_lock_swaps():
    still = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1] + [1] * 6
    verdict, reasons = judge_lock(FLAG, EXPECTED, EXPECTED, still, 4)
    assert verdict == 0 and reasons == ["swap stayed 1 while locked"]
    integer = [11] * 15
    assert judge_lock(FLAG, integer, integer, [0] * 16, 4, need_swap=False) == (1, [])
    assert judge_lock(FLAG, integer, integer, [0] * 16, 4)[0] == 0


def test_judge_lock_nothing_to_check():
    verdict, reasons = judge_lock(FLAG, EXPECTED, EXPECTED, SWAPS, 15)
    assert verdict == 0 and reasons == ["no interval to check from 15 on"]
    assert judge_lock(FLAG, [], [], SWAPS, 0)[0] == 0


@pytest.mark.parametrize("flag, counts, expected, swaps, hold_from", [
    (FLAG[:-1], EXPECTED, EXPECTED, SWAPS, 4),
    (FLAG, EXPECTED[:-1], EXPECTED, SWAPS, 4),
    ([2] + FLAG[1:], EXPECTED, EXPECTED, SWAPS, 4),
    (FLAG, [-1] + EXPECTED[1:], EXPECTED, SWAPS, 4),
    (FLAG, [10.5] + EXPECTED[1:], EXPECTED, SWAPS, 4),
    (FLAG, EXPECTED, [math.nan] + EXPECTED[1:], SWAPS, 4),
    (FLAG, EXPECTED, EXPECTED, ["x"] + SWAPS[1:], 4),
    (FLAG, EXPECTED, EXPECTED, SWAPS, -1),
])
def test_judge_lock_rejects(flag, counts, expected, swaps, hold_from):
    with pytest.raises(ValueError):
        judge_lock(flag, counts, expected, swaps, hold_from)


# ------------------------------------------------------------------------------
# ref_spur_dbc
# ------------------------------------------------------------------------------
def edges_with_error(error, periods=10, f_out=F_OUT):
    ideal = np.arange(int(periods * f_out / F_REF) + 1) / f_out + 0.3 * NS
    return ideal + error(ideal)


def sawtooth(height, sign=1):
    return lambda t: sign * height * ((t * F_REF) % 1 - 0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_spur_sawtooth(sign):
    small = ref_spur_dbc(edges_with_error(sawtooth(30 * PS, sign)), F_REF)
    large = ref_spur_dbc(edges_with_error(sawtooth(60 * PS, sign)), F_REF)
    assert small == pytest.approx(20 * math.log10(30 * PS / T_OUT), abs=0.2)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.2)


def test_spur_tone():
    amplitude = 10 * PS
    tone = ref_spur_dbc(edges_with_error(lambda t: amplitude * np.sin(2 * np.pi * F_REF * t)),
                        F_REF)
    assert tone == pytest.approx(20 * math.log10(math.pi * amplitude / T_OUT), abs=0.05)
    second = ref_spur_dbc(edges_with_error(
        lambda t: amplitude * np.sin(4 * np.pi * F_REF * t)), F_REF)
    assert second < tone - 40


def test_spur_clean_and_offset():
    assert ref_spur_dbc(edges_with_error(lambda t: 0 * t), F_REF) < -150
    assert ref_spur_dbc(edges_with_error(lambda t: 0 * t + 25 * PS), F_REF) < -150


def test_spur_ignores_frequency_offset():
    spur = ref_spur_dbc(edges_with_error(sawtooth(30 * PS), f_out=451e6), F_REF)
    assert spur == pytest.approx(20 * math.log10(30 * PS * 451e6), abs=0.2)


@pytest.mark.parametrize("edges, f_ref", [
    (edges_with_error(lambda t: 0 * t, periods=1.9), F_REF),
    (np.delete(edges_with_error(lambda t: 0 * t), 40), F_REF),
    (np.insert(edges_with_error(lambda t: 0 * t), 40, 40.5 * T_OUT + 0.3 * NS), F_REF),
    (edges_with_error(lambda t: 0 * t)[::-1], F_REF),
    (np.where(np.arange(113) == 5, np.nan, edges_with_error(lambda t: 0 * t)), F_REF),
    (edges_with_error(lambda t: 0 * t), 0),
    (edges_with_error(lambda t: 0 * t), math.nan),
    (edges_with_error(lambda t: 0 * t), 300e6),
    ([1e-9, 2e-9], F_REF),
])
def test_spur_rejects(edges, f_ref):
    with pytest.raises(ValueError):
        ref_spur_dbc(edges, f_ref)


# ------------------------------------------------------------------------------
# quiet_offset
# ------------------------------------------------------------------------------
def ring_edges(shift, marks=np.arange(6) * 25 * NS + 3 * NS, period=T_OUT):
    """Both polarities of a ring output, an edge shift after every mark."""
    grid = np.arange(-period, 25 * NS - period, period / 2)
    return np.sort(np.concatenate([mark + shift + grid for mark in marks])), marks


@pytest.mark.parametrize("shift", [200 * PS, -300 * PS, 0.0])
def test_quiet_offset_midway(shift):
    edges, marks = ring_edges(shift)
    expected = (shift + T_OUT / 4) % (T_OUT / 2)
    assert quiet_offset(edges, marks, T_OUT) == pytest.approx(expected, abs=0.5 * PS)


def test_quiet_offset_widest_gap_in_both_orders():
    # two edge groups after each mark leave gaps of 300 and 811 ps
    for first, second in ((100 * PS, 400 * PS), (400 * PS, 100 * PS)):
        marks = np.array([3 * NS, 28 * NS])
        edges = np.sort(np.concatenate([marks + first, marks + second, marks + first + 5 * NS]))
        offset = quiet_offset(edges, marks, T_OUT)
        assert offset == pytest.approx((400 * PS + (T_OUT / 2 - 300 * PS) / 2) % (T_OUT / 2),
                                       abs=0.5 * PS)


def test_quiet_offset_keeps_counts_clear():
    edges, marks = ring_edges(550 * PS)
    rising = edges[::2]
    offset = quiet_offset(edges, marks, T_OUT)
    shifted = edges_per_interval(rising + 30 * PS, marks, offset)
    assert np.all(shifted == edges_per_interval(rising - 30 * PS, marks, offset))

    # an offset on the edges themselves moves the counts
    on_edge = edges_per_interval(rising + 30 * PS, marks, 550 * PS)
    assert np.any(on_edge != edges_per_interval(rising - 30 * PS, marks, 550 * PS))


@pytest.mark.parametrize("edges, marks, period", [
    ([1 * NS, 2 * NS], [100 * NS], T_OUT),
    ([2 * NS, 1 * NS], [1 * NS], T_OUT),
    ([1 * NS, np.nan], [1 * NS], T_OUT),
    ([1 * NS, 2 * NS], [], T_OUT),
    ([1 * NS, 2 * NS], [1 * NS], 0),
    ([1 * NS, 2 * NS], [1 * NS], "fast"),
])
def test_quiet_offset_rejects(edges, marks, period):
    with pytest.raises(ValueError):
        quiet_offset(edges, marks, period)


# ------------------------------------------------------------------------------
# grid_jumps
# ------------------------------------------------------------------------------
T_REF = 1 / F_REF
MARKS = np.arange(8) * T_REF + 1.2 * NS


def jumping_grid(jump, period=T_REF / 11.25, marks=MARKS):
    """Edges of a grid that moves by jump at every mark."""
    grid = np.arange(0.1 * NS, marks[-1] + 2 * T_REF, period)
    bounds = np.concatenate(([0], marks, [marks[-1] + T_REF]))
    pieces = [grid[(grid > low) & (grid <= high)] if count == 0 else
              (grid + count * jump)[(grid + count * jump > low) & (grid + count * jump <= high)]
              for count, (low, high) in enumerate(zip(bounds[:-1], bounds[1:]))]
    return np.concatenate(pieces)


@pytest.mark.parametrize("jump", [80 * PS, -80 * PS, 3 * PS])
def test_grid_jumps_known(jump):
    jumps = grid_jumps(jumping_grid(jump), MARKS, 0.3 * NS)
    assert jumps.size == MARKS.size - 2
    assert np.allclose(jumps, jump, atol=0.05 * PS)


def test_grid_jumps_scale_and_integer_period():
    single = grid_jumps(jumping_grid(40 * PS, period=T_REF / 11), MARKS, 0.3 * NS)
    double = grid_jumps(jumping_grid(80 * PS, period=T_REF / 11), MARKS, 0.3 * NS)
    assert np.allclose(double, 2 * single, atol=0.05 * PS)
    assert np.allclose(single, 40 * PS, atol=0.05 * PS)


def test_grid_jumps_wrap_to_half_period():
    period = T_REF / 11.25
    jumps = grid_jumps(jumping_grid(period - 50 * PS, period=period), MARKS, 0.3 * NS)
    assert np.allclose(jumps, -50 * PS, atol=0.05 * PS)


def test_grid_jumps_unequal_jumps_keep_order():
    edges = jumping_grid(0)
    edges = edges + np.where(edges > MARKS[3], 60 * PS, 0) + np.where(edges > MARKS[5], -20 * PS, 0)
    jumps = grid_jumps(edges, MARKS, 0.3 * NS)
    assert np.allclose(jumps, [0, 0, 60 * PS, 0, -20 * PS, 0], atol=0.05 * PS)


@pytest.mark.parametrize("edges, marks, guard", [
    (np.delete(jumping_grid(0), 30), MARKS, 0.3 * NS),
    (jumping_grid(0)[::-1], MARKS, 0.3 * NS),
    (np.where(np.arange(jumping_grid(0).size) == 7, np.nan, jumping_grid(0)), MARKS, 0.3 * NS),
    (jumping_grid(0), MARKS[:2], 0.3 * NS),
    (jumping_grid(0), MARKS, -1 * PS),
    (jumping_grid(0), MARKS, 12 * NS),
    (jumping_grid(0)[:5], MARKS, 0.3 * NS),
])
def test_grid_jumps_rejects(edges, marks, guard):
    with pytest.raises(ValueError):
        grid_jumps(edges, marks, guard)


# ------------------------------------------------------------------------------
# mean_power_mw
# ------------------------------------------------------------------------------
def test_power_constant():
    t = np.linspace(0, 100 * NS, 101)
    current = np.full(t.size, 1e-3)
    assert mean_power_mw(t, current, 1.2, 10 * NS, 90 * NS) == pytest.approx(1.2)
    assert mean_power_mw(t, -current, 1.2, 10 * NS, 90 * NS) == pytest.approx(-1.2)


def test_power_square_wave():
    t = np.array([0, 25, 25.001, 50, 50.001, 75, 75.001, 100]) * NS
    current = np.array([2, 2, 0, 0, 2, 2, 0, 0]) * 1e-3
    voltage = np.full(t.size, 1.2)
    assert mean_power_mw(t, current, voltage, 0, 100 * NS) == pytest.approx(1.2, rel=1e-4)
    assert mean_power_mw(t, current, voltage, 5 * NS, 20 * NS) == pytest.approx(2.4)
    assert mean_power_mw(t, current, voltage, 30 * NS, 45 * NS) == pytest.approx(0)
    assert mean_power_mw(t, current, 1.2, 12.5 * NS, 62.5 * NS) == pytest.approx(1.2, rel=1e-4)


def test_power_ramp_between_samples():
    t = np.array([0.0, 10.0]) * NS
    current = np.array([0.0, 1e-3])
    voltage = np.array([1.0, 1.0])
    assert mean_power_mw(t, current, voltage, 2 * NS, 4 * NS) == pytest.approx(0.3)
    assert mean_power_mw(t, current, voltage, 6 * NS, 8 * NS) == pytest.approx(0.7)


@pytest.mark.parametrize("window", [(50, 50), (60, 40), (-1, 50), (50, 101)])
def test_power_rejects_window(window):
    t = np.linspace(0, 100 * NS, 101)
    with pytest.raises(ValueError):
        mean_power_mw(t, np.ones(101), 1.2, window[0] * NS, window[1] * NS)


@pytest.mark.parametrize("current, voltage", [
    (np.ones(100), 1.2),
    (np.where(np.arange(101) == 3, np.nan, 1.0), 1.2),
    (np.ones(101), np.ones(100)),
    (np.ones(101), math.inf),
])
def test_power_rejects_garbled(current, voltage):
    t = np.linspace(0, 100 * NS, 101)
    with pytest.raises(ValueError):
        mean_power_mw(t, current, voltage, 10 * NS, 90 * NS)


# ------------------------------------------------------------------------------
# edge_advances
# ------------------------------------------------------------------------------
def test_edge_advances_picks_polarity():
    # a 2 ns ring: rising edges at 0.1 + 2k ns, falling edges 1 ns later
    rising = (0.1 + 2 * np.arange(10)) * NS
    falling = rising + 1 * NS
    references = np.array([4.2, 7.0, 12.05]) * NS
    advances = edge_advances(rising, falling, references, [0, 1, 0], 0.5 * NS)
    assert advances * 1e12 == pytest.approx([100, -100, -50])


def test_edge_advances_sign_follows_early_edge():
    rising = np.array([1.0, 3.0, 5.0]) * NS
    early = edge_advances(rising, rising + NS, [3.03 * NS], [0], 0.2 * NS)[0]
    late = edge_advances(rising, rising + NS, [2.97 * NS], [0], 0.2 * NS)[0]
    assert early == pytest.approx(30 * PS) and late == pytest.approx(-30 * PS)


def test_edge_advances_both_orders():
    rising = (0.1 + 2 * np.arange(10)) * NS
    falling = rising + 1 * NS
    references = np.array([2.15, 9.08]) * NS
    forward = edge_advances(rising, falling, references, [0, 1], 0.5 * NS)
    backward = edge_advances(rising, falling, references[::-1], [1, 0], 0.5 * NS)
    assert forward == pytest.approx(backward[::-1])
    assert forward * 1e12 == pytest.approx([50, -20])


@pytest.mark.parametrize("rising, falling, references, polarities, window", [
    ([1e-9, 3e-9], [2e-9], [1e-9], [0], 0),
    ([1e-9, 3e-9], [2e-9], [], [], 1e-10),
    ([1e-9, 3e-9], [2e-9], [1e-9, 3e-9], [0], 1e-10),
    ([1e-9, 3e-9], [2e-9], [1e-9], [2], 1e-10),
    ([3e-9, 1e-9], [2e-9], [1e-9], [0], 1e-10),
    ([1e-9, math.nan], [2e-9], [1e-9], [0], 1e-10),
    ([1e-9, 3e-9], [], [1e-9], [1], 1e-10),
    ([1e-9, 3e-9], [2e-9], [1.5e-9], [0], 1e-10),
])
def test_edge_advances_rejects_garbled(rising, falling, references, polarities, window):
    with pytest.raises(ValueError):
        edge_advances(rising, falling, references, polarities, window)


# ------------------------------------------------------------------------------
# sign_order
# ------------------------------------------------------------------------------
def test_sign_order_balanced():
    ordered, balance, wrong = sign_order(np.array([-50, -20, 10, 40]) * PS, [0, 0, 1, 1])
    assert ordered and wrong == 0
    assert balance == pytest.approx(-5 * PS)


def test_sign_order_offset_balance():
    # a detector balancing 165 ps off still orders its decisions
    ordered, balance, _ = sign_order(np.array([-200, -180, -150, -120]) * PS, [0, 0, 1, 1])
    assert ordered
    assert balance == pytest.approx(-165 * PS)


def test_sign_order_reversed_sign_fails():
    ordered, _, wrong = sign_order(np.array([-50, -20, 10, 40]) * PS, [1, 1, 0, 0])
    assert not ordered and wrong == 2


def test_sign_order_any_order():
    errors = np.array([40, -50, 10, -20, 25, -35]) * PS
    signs = [1, 0, 1, 0, 1, 0]
    forward = sign_order(errors, signs)
    backward = sign_order(errors[::-1], signs[::-1])
    assert forward[0] and backward[0]
    assert forward[1] == pytest.approx(backward[1]) == pytest.approx(-5 * PS)


def test_sign_order_guard():
    errors = np.array([-30, -2, 3, 30]) * PS
    assert not sign_order(errors, [0, 1, 0, 1])[0]
    assert sign_order(errors, [0, 1, 0, 1], guard=10 * PS)[0]


@pytest.mark.parametrize("sign, ordered", [(1, True), (0, False)])
def test_sign_order_one_decision(sign, ordered):
    result = sign_order(np.array([120, 180, 90]) * PS, [sign] * 3)
    assert result[0] == ordered
    assert math.isnan(result[1])


@pytest.mark.parametrize("errors, signs, guard", [
    ([], [], 0),
    ([1e-12, 2e-12], [0], 0),
    ([1e-12, math.nan], [0, 1], 0),
    ([1e-12, 2e-12], [0, 2], 0),
    ([1e-12, 2e-12], [0, 0.5], 0),
    ([1e-12, 2e-12], [0, 1], -1e-12),
    (["a", 2e-12], [0, 1], 0),
])
def test_sign_order_rejects(errors, signs, guard):
    with pytest.raises(ValueError):
        sign_order(errors, signs, guard)


# ------------------------------------------------------------------------------
# step_mismatch_pct
# ------------------------------------------------------------------------------
def decay(step, ratio, cycles=20, offset=0.0):
    return offset + step * ratio ** np.arange(cycles)


def test_step_mismatch_equal_responses():
    assert step_mismatch_pct(decay(200 * PS, 0.5), decay(200 * PS, 0.5)) == pytest.approx(0, abs=1e-9)


def test_step_mismatch_ignores_static_offsets():
    measured = decay(200 * PS, 0.5, offset=-143 * PS)
    modelled = decay(200 * PS, 0.5, offset=3 * PS)
    assert step_mismatch_pct(measured, modelled) == pytest.approx(0, abs=1e-9)


def test_step_mismatch_known_answer():
    # a model with half the first correction: 100 ps off a 200 ps step after one cycle
    measured = np.array([200, 0, 0, 0, 0, 0, 0, 0, 0, 0]) * PS
    modelled = np.array([200, 100, 0, 0, 0, 0, 0, 0, 0, 0]) * PS
    assert step_mismatch_pct(measured, modelled) == pytest.approx(50)
    assert step_mismatch_pct(modelled, measured) == pytest.approx(50)


def test_step_mismatch_normalised_to_measured_step():
    measured = np.array([400, 0, 0, 0, 0, 0, 0, 0, 0, 0]) * PS
    modelled = np.array([200, 0, 0, 0, 0, 0, 0, 0, 0, 0]) * PS
    assert step_mismatch_pct(measured, modelled) == pytest.approx(50)
    assert step_mismatch_pct(modelled, measured) == pytest.approx(100)


@pytest.mark.parametrize("measured, modelled", [
    (np.ones(12), np.ones(11)),
    (np.ones(5), np.ones(5)),
    (np.r_[math.nan, np.ones(11)], np.ones(12)),
    (np.zeros(12), np.ones(12)),
    ("text", np.ones(12)),
])
def test_step_mismatch_rejects(measured, modelled):
    with pytest.raises(ValueError):
        step_mismatch_pct(measured, modelled)


# ------------------------------------------------------------------------------
# trim_step_mismatch_pct
# ------------------------------------------------------------------------------
def ramp(step, rate, before=3, after=10, balance=0.0, lag=0):
    """Time error of a 1 LSB bang-bang loop after the detection point moves
    by step: it walks rate a cycle towards the new balance, lag cycles late."""
    errors = [balance] * before
    for k in range(after):
        walked = max(0, k + 1 - lag) * rate
        errors.append(balance - math.copysign(min(abs(step), walked), step))
    return np.array(errors)


def test_trim_step_mismatch_equal_responses():
    response = ramp(100 * PS, 10 * PS)
    assert trim_step_mismatch_pct(response, response, 3, 100 * PS) == pytest.approx(0, abs=1e-9)


def test_trim_step_mismatch_ignores_balance_points():
    measured = ramp(100 * PS, 10 * PS, balance=-74 * PS)
    modelled = ramp(100 * PS, 10 * PS, balance=6 * PS)
    assert trim_step_mismatch_pct(measured, modelled, 3, 100 * PS) == pytest.approx(0, abs=1e-9)


def test_trim_step_mismatch_known_answer():
    # a transistor loop that lags the model by two cycles: 20 ps of a 100 ps step
    measured = ramp(100 * PS, 10 * PS, lag=2)
    modelled = ramp(100 * PS, 10 * PS)
    assert trim_step_mismatch_pct(measured, modelled, 3, 100 * PS) == pytest.approx(20)
    assert trim_step_mismatch_pct(modelled, measured, 3, 100 * PS) == pytest.approx(20)


def test_trim_step_mismatch_catches_half_gain():
    # a model with half the DAC gain is 50 ps off after ten cycles
    measured = ramp(100 * PS, 10 * PS)
    modelled = ramp(100 * PS, 5 * PS)
    assert trim_step_mismatch_pct(measured, modelled, 3, 100 * PS) == pytest.approx(50)
    assert trim_step_mismatch_pct(modelled, measured, 3, -100 * PS) == pytest.approx(50)


def test_trim_step_mismatch_catches_reversed_response():
    measured = ramp(100 * PS, 10 * PS)
    modelled = ramp(-100 * PS, 10 * PS)
    assert trim_step_mismatch_pct(measured, modelled, 3, 100 * PS) == pytest.approx(200)


def test_trim_step_mismatch_uses_cycles_before_the_step():
    # the dither before the step sets each response's reference, not its end
    measured = np.r_[np.array([-5, 5, -5, 5]) * PS, ramp(100 * PS, 10 * PS, before=0)]
    modelled = ramp(100 * PS, 10 * PS, before=4)
    assert trim_step_mismatch_pct(measured, modelled, 4, 100 * PS) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("measured, modelled, before, step", [
    (np.ones(12), np.ones(11), 3, 100 * PS),
    (np.ones(4), np.ones(4), 3, 100 * PS),
    (np.ones(12), np.ones(12), 0, 100 * PS),
    (np.r_[math.nan, np.ones(11)], np.ones(12), 3, 100 * PS),
    (np.ones(12), np.ones(12), 3, 0.0),
    (np.ones(12), np.ones(12), 3, math.nan),
    ("text", np.ones(12), 3, 100 * PS),
    (np.ones(12), np.ones(12), 2.5, 100 * PS),
])
def test_trim_step_mismatch_rejects(measured, modelled, before, step):
    with pytest.raises((ValueError, TypeError)):
        trim_step_mismatch_pct(measured, modelled, before, step)


# ------------------------------------------------------------------------------
# periods_after and period_deviations
# ------------------------------------------------------------------------------
TRANSIENT = np.array([-24, -3, 2, 0, 0, 0, 0, 0, 0, 0]) * PS


def injected_train(injections, transient, period=2232 * PS, lead=300 * PS):
    edges = []
    for mark in injections:
        edge = mark + lead
        edges.append(edge)
        for step in transient:
            edge += period + step
            edges.append(edge)
    return np.array(edges)


def test_periods_after_known_transient():
    injections = np.arange(4) * 25 * NS
    edges = injected_train(injections, TRANSIENT)
    periods = periods_after(edges, injections, 8)
    assert periods.shape == (4, 8)
    np.testing.assert_allclose(periods[:, 0], 2208 * PS, atol=1e-3 * PS)
    np.testing.assert_allclose(periods[:, 2], 2234 * PS, atol=1e-3 * PS)
    deviations = period_deviations(periods, 4)
    np.testing.assert_allclose(deviations, np.tile(TRANSIENT[:8], (4, 1)), atol=1e-3 * PS)


def test_period_deviations_sign_and_scale():
    slow = period_deviations([[2250, 2230, 2230, 2230]], 2)
    fast = period_deviations([[2210, 2230, 2230, 2230]], 2)
    assert slow[0, 0] == pytest.approx(20)
    assert fast[0, 0] == pytest.approx(-20)


def test_period_deviations_take_each_row_about_its_own_end():
    rows = [[2200, 2220, 2220], [2260, 2280, 2280]]
    np.testing.assert_allclose(period_deviations(rows, 2), [[-20, 0, 0], [-20, 0, 0]])


def test_periods_after_stops_at_next_injection():
    injections = np.arange(3) * 25 * NS
    edges = injected_train(injections, TRANSIENT)
    with pytest.raises(ValueError, match="fewer than 12 edges"):
        periods_after(edges, injections, 11)


@pytest.mark.parametrize("edges, injections, count", [
    (np.array([1.0, 2.0, 1.5]) * NS, [0.0], 1),
    (np.array([1.0, 2.0, 3.0]) * NS, [0.0], 0),
    (np.array([1.0, 2.0, 3.0]) * NS, [5 * NS], 1),
    (np.array([1.0, math.nan, 3.0]) * NS, [0.0], 1),
    ("text", [0.0], 1),
])
def test_periods_after_rejects(edges, injections, count):
    with pytest.raises(ValueError):
        periods_after(edges, injections, count)


@pytest.mark.parametrize("periods, tail", [
    ([[2200, 2220]], 2),
    ([2200, 2220, 2220], 1),
    ([[2200, math.nan, 2220]], 1),
    ([[2200, -2220, 2220]], 1),
    ([["a", "b", "c"]], 1),
])
def test_period_deviations_rejects(periods, tail):
    with pytest.raises(ValueError):
        period_deviations(periods, tail)


# ------------------------------------------------------------------------------
# plot_lock.py
# ------------------------------------------------------------------------------
def test_plot_lock_writes_png(tmp_path):
    image = tmp_path / "lock.png"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"),
                    str(CASES / "measure_lock_trace.csv"), str(image),
                    "--title", "synthetic trace"], check=True)
    data = image.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert len(data) < 100_000


# ------------------------------------------------------------------------------
# Correction of a code started below its settled value
# ------------------------------------------------------------------------------
RISE, TAIL, CHANGES, SPAN = 3, 6, 2, 4


def code_trace(name):
    """(start, codes, signs) of a trace in tests/cases."""
    path = CASES / name
    start = next(int(line.split()[-1]) for line in path.read_text().splitlines()
                 if line.startswith("# start code"))
    rows = [line.split(",") for line in path.read_text().splitlines()
            if line and not line.startswith(("#", "update"))]
    table = np.array(rows, dtype=int)
    return start, table[:, 1], table[:, 2]


def correct(codes, signs, start):
    return code_correction(codes, signs, start, RISE, TAIL, CHANGES, SPAN)


def test_code_correction_rises_back_and_settles():
    start, codes, signs = code_trace("loop_correction_settled.csv")
    ok, risen, reasons = correct(codes, signs, start)
    assert ok and not reasons
    assert risen == pytest.approx(251 + 5 / 6 - 245)


@pytest.mark.parametrize("name, rise", [
    ("loop_correction_climb.csv", 6.5),
    ("loop_correction_ramp.csv", 25.5),
])
def test_code_correction_refuses_a_code_still_climbing(name, rise):
    # Both rise far enough, so only the settled tail refuses them.
    start, codes, signs = code_trace(name)
    ok, risen, reasons = correct(codes, signs, start)
    assert not ok
    assert risen == pytest.approx(rise)
    assert any("sign changed 0 times" in reason for reason in reasons)
    assert any("span" in reason for reason in reasons)
    assert not any("above the start" in reason for reason in reasons)


def test_code_correction_refuses_a_walk():
    # two changes of sign, but 2 LSB steps carry the code over 6 LSB
    start, codes, signs = code_trace("loop_correction_walk.csv")
    ok, risen, reasons = correct(codes, signs, start)
    assert not ok and risen == pytest.approx(7)
    assert reasons == ["the last 6 codes span 6 LSB, more than 4"]


def test_code_correction_that_falls_fails():
    # a correction of the wrong sign settles below the start
    codes = [99, 98, 97, 96, 95, 96, 95, 96, 95, 96]
    signs = [1, 1, 1, 1, 1, 0, 1, 0, 1, 0]
    ok, risen, reasons = correct(codes, signs, 100)
    assert not ok and risen == pytest.approx(-4.5)
    assert reasons == ["the last 6 codes lie -4.5 LSB above the start, less than 3"]


def test_code_correction_reads_where_the_code_ends():
    # a first move down from the start phase, then the rise, and the same
    # excursions in the other order: only the end decides
    up = [99, 98, 99, 100, 101, 102, 103, 104, 103, 104, 103, 104]
    signs = [1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0]
    assert correct(up, signs, 100)[:2] == (True, 3.5)
    down = [101, 102, 103, 104, 103, 102, 101, 100, 99, 100, 99, 100]
    signs = [0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 1, 0]
    ok, risen, _ = correct(down, signs, 100)
    assert not ok and risen == pytest.approx(-1 / 6)


def test_settled_tail_limits():
    # exactly 2 changes and a span of 4 pass; one change or a span of 5 fail
    assert settled_tail([100, 101, 102, 101, 102, 104], [0, 0, 0, 1, 0, 0], 2, 4) == (True, 2, 4)
    assert settled_tail([100, 101, 102, 103, 102, 101], [0, 0, 0, 0, 1, 1], 2, 4) == (False, 1, 3)
    assert settled_tail([100, 102, 104, 103, 104, 105], [0, 0, 0, 1, 0, 0], 2, 4) == (False, 2, 5)
    assert settled_tail([105, 104, 103, 104, 103, 100], [1, 1, 1, 0, 1, 1], 2, 4) == (False, 2, 5)


def test_code_correction_refuses_garbled_input():
    good_codes, good_signs = [101, 102, 103, 104, 103, 104], [0, 0, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        correct([], [], 100)
    with pytest.raises(ValueError):
        correct(good_codes[:3], good_signs[:3], 100)
    with pytest.raises(ValueError):
        correct([101.5] + good_codes[1:], good_signs, 100)
    with pytest.raises(ValueError):
        correct([101, float("nan")] + good_codes[2:], good_signs, 100)
    with pytest.raises(ValueError):
        correct(good_codes, good_signs[:-1], 100)
    with pytest.raises(ValueError):
        correct(good_codes, [0, 0, 2, 0, 1, 0], 100)
    with pytest.raises(ValueError):
        code_correction(good_codes, good_signs, 100, 0, TAIL, CHANGES, SPAN)
    with pytest.raises(ValueError):
        settled_tail(good_codes, good_signs, 0, SPAN)


# ------------------------------------------------------------------------------
# Figures withheld from runs that did not settle, correct or start settled
# ------------------------------------------------------------------------------
SPUR_CYCLES = 8
VREG_LIMIT = 1e-3


def integer_checks(name, steady=True):
    """The conditions that the integer run's spur and static error need."""
    start, codes, signs = code_trace(name)
    settled = settled_tail(codes[-SPUR_CYCLES:], signs[-SPUR_CYCLES:], CHANGES, SPAN)[0]
    corrected = correct(codes, signs, start)[0]
    return {"settled": settled, "corrected": corrected, "started settled": steady}


def test_integer_figures_stand_for_a_settled_corrected_run():
    assert withheld(integer_checks("loop_correction_settled.csv")) == []


def test_integer_figures_withheld_from_an_unsettled_run():
    assert withheld(integer_checks("loop_integer_unsettled.csv")) == ["settled failed", "corrected failed"]


def test_integer_figures_withheld_from_an_uncorrected_run():
    assert withheld(integer_checks("loop_integer_uncorrected.csv")) == ["corrected failed"]


def vreg_case(name):
    table = np.loadtxt(CASES / name, comments="#", ndmin=2)
    return table[:, 0] * NS, table[:, 1]


def test_start_drift_settled_run():
    ok, first, last = start_drift(*vreg_case("loop_vreg_settled.txt"), 25 * NS, VREG_LIMIT)
    assert ok
    assert abs(last - first) < 0.1e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_figures_withheld_from_a_run_that_did_not_start_settled(sign):
    t, vreg = vreg_case("loop_vreg_climbing.txt")
    ok, first, last = start_drift(t, 0.86 + sign * (vreg - 0.86), 25 * NS, VREG_LIMIT)
    assert not ok
    assert (last - first) * sign == pytest.approx(1.35e-3, rel=0.05)
    assert withheld(integer_checks("loop_correction_settled.csv", steady=ok)) == ["started settled failed"]
    assert withheld({"locked": True, "started settled": ok}) == ["started settled failed"]


def test_start_drift_limit_is_exclusive():
    t = np.arange(0, 250.1, 12.5) * NS
    assert not start_drift(t, np.where(t > 200 * NS, 1e-3, 0.0), 25 * NS, VREG_LIMIT)[0]
    assert start_drift(t, np.where(t > 200 * NS, 0.9e-3, 0.0), 25 * NS, VREG_LIMIT)[0]


def test_withheld_counts_an_unchecked_condition_as_failed():
    assert withheld({"settled": True, "corrected": None}) == ["corrected was not checked"]
    assert withheld({"settled": 1, "corrected": np.bool_(False)}) == ["corrected failed"]


@pytest.mark.parametrize("checks", [{}, {"settled": "yes"}, {"settled": 2}, {"settled": math.nan}])
def test_withheld_refuses_garbled_outcomes(checks):
    with pytest.raises(ValueError):
        withheld(checks)


@pytest.mark.parametrize("t, v, period", [
    (np.arange(0, 40, 12.5) * NS, np.zeros(4), 25 * NS),
    (np.arange(0, 250.1, 12.5) * NS, np.r_[math.nan, np.zeros(20)], 25 * NS),
    (np.arange(0, 250.1, 12.5) * NS, np.zeros(20), 25 * NS),
    (np.arange(0, 250.1, 12.5)[::-1] * NS, np.zeros(21), 25 * NS),
    (np.arange(0, 250.1, 12.5) * NS, np.zeros(21), 0.0),
])
def test_start_drift_refuses_garbled_input(t, v, period):
    with pytest.raises(ValueError):
        start_drift(t, v, period, VREG_LIMIT)


# ------------------------------------------------------------------------------
# injection_trace.py
# ------------------------------------------------------------------------------
TRACE_NAMES = ["v(ref_in)", "v(out)", "v(x1.vreg)", "v(x1.ring_p)", "v(x1.sel)", "v(l_swap)",
               "v(l_locked)"]


def square(t, rises, high, ramp=50 * PS):
    """Wave that rises at each time in rises and falls half a period later."""
    wave = np.zeros_like(t)
    periods = np.diff(rises)
    for rise, period in zip(rises[:-1], periods):
        fall = rise + period / 2
        up = np.clip((t - rise) / ramp + 0.5, 0, 1)
        down = np.clip((t - fall) / ramp + 0.5, 0, 1)
        wave += high * (up - down)
    return wave


def loop_folder(folder, transient, swap_level=0.0):
    t = np.arange(0, 110 * NS, 5 * PS)
    injections = np.array([5, 30, 55, 80]) * NS
    edges = injected_train(injections, transient, lead=600 * PS)
    edges = np.append(edges, edges[-1] + 2232 * PS)
    sel = sum(0.86 * (np.clip((t - mark) / (50 * PS) + 0.5, 0, 1)
                      - np.clip((t - mark - 0.6 * NS) / (50 * PS) + 0.5, 0, 1))
              for mark in injections)
    columns = [t, np.zeros_like(t), square(t, edges, 0.86), np.full_like(t, 0.86),
               square(t, edges, 0.86), sel, np.full_like(t, swap_level), np.zeros_like(t)]
    folder.mkdir()
    (folder / "loop.sp").write_text("* loop\n.control\nwrdata loop.txt " + " ".join(TRACE_NAMES)
                                    + "\n.endc\n.end\n")
    np.savetxt(folder / "loop.txt", np.column_stack(columns), fmt="%.12e")
    return injections


def test_injection_trace_known_transient(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import injection_trace

    loop_folder(tmp_path / "run", TRANSIENT)
    rows = injection_trace.trace(tmp_path / "run", 8, 3)
    assert len(rows) == 4
    for row in rows:
        assert row["cycle"] in (0, 1, 2, 3)
        assert row["swap"] == 0
        assert row["vreg_mv"] == pytest.approx(860)
        np.testing.assert_allclose(row["out_dev"], TRANSIENT[:8], atol=0.05 * PS)
        np.testing.assert_allclose(row["ring_tail"], 2232 * PS, atol=0.05 * PS)


def test_injection_trace_rejects_missing_vector(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import injection_trace

    loop_folder(tmp_path / "run", TRANSIENT)
    deck = tmp_path / "run" / "loop.sp"
    deck.write_text(deck.read_text().replace("v(l_locked)", "v(l_other)"))
    with pytest.raises(ValueError, match="lacks v\\(l_locked\\)"):
        injection_trace.trace(tmp_path / "run", 8, 3)


# ------------------------------------------------------------------------------
# benches/dev/inject_periods.py
# ------------------------------------------------------------------------------
def inject_periods_module():
    import importlib.util

    path = ROOT / "benches" / "dev" / "inject_periods.py"
    spec = importlib.util.spec_from_file_location("inject_periods", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def inject_periods_run(folder, module, late_last=0.0):
    t = np.arange(0, 200 * NS, 10 * PS)
    injections = (5 + 25 * np.arange(7)) * NS
    edges = injected_train(injections, TRANSIENT)
    edges[-len(TRANSIENT) - 1:] += late_last
    free = edges[-1] + 2232 * PS * np.arange(1, 12)
    edges = np.concatenate((edges, free))
    ring_p = square(t, edges, 0.86)
    sel = sum(0.86 * (np.clip((t - mark) / (50 * PS) + 0.5, 0, 1)
                      - np.clip((t - mark - 0.6 * NS) / (50 * PS) + 0.5, 0, 1))
              for mark in injections)
    waves = {name: np.zeros_like(t) for name in module.NAMES}
    waves.update({"v(ring_p)": ring_p, "v(ring_n)": 0.86 - ring_p, "v(out)": ring_p,
                  "v(sel)": sel})
    folder.mkdir()
    np.savetxt(folder / "inject_periods.txt",
               np.column_stack([t] + [waves[name] for name in module.NAMES]), fmt="%.12e")


def test_inject_periods_known_transient(tmp_path):
    module = inject_periods_module()
    inject_periods_run(tmp_path / "run", module)
    free_period, marks, rows = module.analyse(tmp_path / "run")
    assert free_period == pytest.approx(2232 * PS, abs=0.05 * PS)
    np.testing.assert_allclose(marks, [130 * NS, 155 * NS], atol=1 * PS)
    np.testing.assert_allclose(rows["ring"], np.tile(TRANSIENT[:9], (2, 1)), atol=0.05 * PS)
    np.testing.assert_allclose(rows["out"], np.tile(TRANSIENT[1:10], (2, 1)), atol=0.05 * PS)


def test_inject_periods_rejects_uncaptured_ring(tmp_path):
    module = inject_periods_module()
    inject_periods_run(tmp_path / "run", module, late_last=20 * PS)
    with pytest.raises(ValueError, match="not captured"):
        module.analyse(tmp_path / "run")


# ------------------------------------------------------------------------------
# last_in_windows
# ------------------------------------------------------------------------------
def test_last_in_windows_takes_the_last_edge():
    # the ring's own edge at 1.1 ns passes before the injected one at 1.3 ns
    edges = np.array([1.1, 1.3, 3.0, 26.2, 27.5]) * NS
    found = last_in_windows(edges, [1.0 * NS, 26.0 * NS], [1.6 * NS, 26.6 * NS])
    assert found * 1e9 == pytest.approx([1.3, 26.2])


def test_last_in_windows_keeps_window_order():
    edges = np.array([1.3, 26.2]) * NS
    found = last_in_windows(edges, [26.0 * NS, 1.0 * NS], [26.6 * NS, 1.6 * NS])
    assert found * 1e9 == pytest.approx([26.2, 1.3])


@pytest.mark.parametrize("edges, starts, stops", [
    ([1e-9, 3e-9], [0.5e-9, 2.5e-9], [0.8e-9, 3.5e-9]),
    ([1e-9, 3e-9], [0.5e-9], [1.5e-9, 3.5e-9]),
    ([1e-9, 3e-9], [], []),
    ([1e-9, 3e-9], [1.5e-9], [0.5e-9]),
    ([3e-9, 1e-9], [0.5e-9], [1.5e-9]),
    ([1e-9, math.nan], [0.5e-9], [1.5e-9]),
])
def test_last_in_windows_rejects(edges, starts, stops):
    with pytest.raises(ValueError):
        last_in_windows(edges, starts, stops)


# ------------------------------------------------------------------------------
# follow_delays
# ------------------------------------------------------------------------------
def test_follow_delays_known():
    sources = np.array([1.0, 3.0, 5.0]) * NS
    follows = np.array([1.14, 3.15, 5.9]) * NS
    assert follow_delays(sources, follows, 0.5 * NS) * 1e12 == pytest.approx([140, 150])


def test_follow_delays_takes_the_first_after():
    # an edge before the source is not its follower
    delays = follow_delays([2.0 * NS], [1.9 * NS, 2.2 * NS, 2.3 * NS], 0.5 * NS)
    assert delays * 1e12 == pytest.approx([200])


@pytest.mark.parametrize("sources, follows, limit", [
    ([1e-9], [1.1e-9], 0),
    ([2e-9, 1e-9], [1.1e-9], 1e-10),
    ([1e-9], [math.inf], 1e-10),
    ([1e-9], "late", 1e-10),
])
def test_follow_delays_rejects(sources, follows, limit):
    with pytest.raises(ValueError):
        follow_delays(sources, follows, limit)


# ------------------------------------------------------------------------------
# trim_threshold
# ------------------------------------------------------------------------------
def search(change):
    """Codes and reads of a six-bit search for a change between change - 1
    and change."""
    low, high, trims, reads = 0, 64, [], []
    for _ in range(6):
        code = (low + high) // 2
        early = int(code >= change)
        trims.append(code)
        reads.append(early)
        low, high = (low, code) if early else (code + 1, high)
    return trims, reads


@pytest.mark.parametrize("change", [2, 17, 40, 63])
def test_trim_threshold_of_a_search(change):
    assert trim_threshold(*search(change)) == (change - 0.5, 0.5)


def test_trim_threshold_in_any_order():
    trims, reads = search(40)
    assert trim_threshold(trims[::-1], reads[::-1]) == (39.5, 0.5)


def test_trim_threshold_wide_bracket():
    assert trim_threshold([10, 30], [0, 1]) == (20, 10)


@pytest.mark.parametrize("trims, reads", [
    ([32, 48, 56, 60, 62, 63], [0] * 6),
    ([32, 16, 8, 4, 2, 1], [1] * 6),
    ([32, 16], [0, 1]),
    ([32, 16], [0, 2]),
    ([32, 16], [0]),
    ([], []),
    ([32.5, 16], [1, 0]),
])
def test_trim_threshold_rejects(trims, reads):
    with pytest.raises(ValueError):
        trim_threshold(trims, reads)


# ------------------------------------------------------------------------------
# line_step
# ------------------------------------------------------------------------------
def test_line_step_known():
    codes = [0, 21, 42, 63]
    delays = 2.8 * NS + 4.2 * PS * np.array(codes)
    step, departure = line_step(codes, delays)
    assert step == pytest.approx(4.2 * PS) and departure == pytest.approx(0, abs=1e-16)


def test_line_step_sign_and_departure():
    # a falling line with one point 3 ps off: the fit moves a quarter of it
    codes = np.array([0, 1, 2, 3])
    values = -2 * PS * codes
    values[3] += 3 * PS
    step, departure = line_step(codes, values)
    assert step < 0
    assert departure == pytest.approx(np.max(np.abs(values - np.polyval(np.polyfit(codes, values, 1), codes))))
    assert line_step(codes[::-1], values[::-1]) == pytest.approx((step, departure))


@pytest.mark.parametrize("codes, values", [
    ([1, 1], [0.0, 1.0]),
    ([0, 1], [0.0]),
    ([0, 1], [0.0, math.nan]),
    ([0, "a"], [0.0, 1.0]),
])
def test_line_step_rejects(codes, values):
    with pytest.raises(ValueError):
        line_step(codes, values)


# ------------------------------------------------------------------------------
# settled_code
# ------------------------------------------------------------------------------
def test_settled_code_known():
    assert settled_code([32, 30, 25, 24, 25, 24, 25], 4, 2) == 25
    assert settled_code([32, 30, 25, 26, 25, 26, 26], 4, 2) == 26


def test_settled_code_needs_the_tail_settled():
    with pytest.raises(ValueError):
        settled_code([32, 30, 28, 26, 24, 22], 4, 2)


@pytest.mark.parametrize("codes, tail, span", [
    ([1, 2], 3, 2),
    ([1, 2.5], 2, 2),
    ([1, -2], 2, 4),
    ([1, 2], 0, 2),
])
def test_settled_code_rejects(codes, tail, span):
    with pytest.raises(ValueError):
        settled_code(codes, tail, span)

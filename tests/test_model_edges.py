# ==============================================================================
# test_model_edges.py   jitter, spur and misalignment on synthetic edges
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import edges  # noqa: E402

PS = 1e-12
F_REF = 40e6
T_OUT = 1 / 450e6
COUNT = 60000


def train(tones=(), count=COUNT, start=3e-9):
    """Edges t_n = n*Tv plus sum of A*sin(2 pi f t_n)."""
    ideal = start + np.arange(count) * T_OUT
    error = np.zeros(count)
    for amplitude, f in tones:
        error += amplitude * np.sin(2 * np.pi * f * ideal + 0.3)
    return ideal + error


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------
def test_rms_of_a_tone():
    assert edges.rms_jitter_s(train([(4 * PS, 1e6)])) == pytest.approx(4 * PS / math.sqrt(2), rel=0.01)


def test_integrated_counts_only_the_band():
    inside = edges.integrated_jitter_s(train([(4 * PS, 1e6), (6 * PS, 60e6)]), 10e3, 20e6)
    assert inside == pytest.approx(4 * PS / math.sqrt(2), rel=0.03)
    below = edges.integrated_jitter_s(train([(4 * PS, 1e6)]), 2e6, 20e6)
    assert below < 0.1 * PS


def test_integrated_of_white_jitter():
    rng = np.random.default_rng(3)
    edges_s = train() + 2 * PS * rng.standard_normal(COUNT)
    # white jitter spreads evenly up to half the edge rate, 225 MHz
    expected = 2 * PS * math.sqrt((20e6 - 10e3) / 225e6)
    assert edges.integrated_jitter_s(edges_s, 10e3, 20e6) == pytest.approx(expected, rel=0.05)


def test_record_too_short_for_band():
    with pytest.raises(ValueError, match="too short"):
        edges.integrated_jitter_s(train(count=2000), 10e3, 20e6)


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------
def test_spur_of_a_tone():
    amplitude = 3 * PS
    expected = 20 * math.log10(math.pi * amplitude / T_OUT)
    assert edges.spur_dbc(train([(amplitude, 4e6)]), 4e6) == pytest.approx(expected, abs=0.05)


def test_spur_of_a_sawtooth_is_its_height():
    height = 20 * PS
    ideal = np.arange(COUNT) * T_OUT
    saw = height * ((ideal * F_REF) % 1 - 0.5)
    expected = 20 * math.log10(height / T_OUT)
    assert edges.spur_dbc(ideal + saw, F_REF) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_spur_in_both_orders(order):
    tones = [(1 * PS, 4e6), (5 * PS, 12e6)][::order]
    frequencies = [f for _, f in tones]
    level, f = edges.worst_spur_dbc(train(tones), frequencies)
    assert f == 12e6
    assert level == pytest.approx(20 * math.log10(math.pi * 5 * PS / T_OUT), abs=0.05)


def test_fractional_frequencies():
    found = edges.fractional_frequencies(11.25, F_REF, 450e6, harmonics=2)
    assert 10e6 in found and 20e6 in found and 30e6 in found
    assert 40e6 not in found and 80e6 not in found
    assert found.max() < 225e6


# ------------------------------------------------------------------------------
# Swap misalignment
# ------------------------------------------------------------------------------
def swapped(count=1024):
    return np.arange(count) // 3 % 2


@pytest.mark.parametrize("first, second", [(3 * PS, -7 * PS), (-7 * PS, 3 * PS)])
def test_misalignment_takes_worst_window(first, second):
    swaps = swapped()
    shift = np.where(np.arange(swaps.size) < 512, first, second)
    errors = 1 * PS + swaps * shift
    assert edges.misalignment_s(errors, swaps) == pytest.approx(7 * PS, rel=1e-9)


def test_misalignment_window_length():
    swaps = swapped()
    errors = np.where((np.arange(swaps.size) >= 256) & (np.arange(swaps.size) < 384), swaps * 8 * PS, 0.0)
    # half of the second 256-cycle window carries 8 ps
    assert edges.misalignment_s(errors, swaps) == pytest.approx(4 * PS, rel=0.05)


def test_injection_error_sign():
    edges_s = train()
    marks = edges_s[100:4000:11] - 0.3 * T_OUT
    late = edges_s.copy()
    late[100:4000:11] += 4 * PS
    errors = edges.injection_errors_s(late, marks)
    assert np.median(errors) == pytest.approx(4 * PS, abs=0.2 * PS)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bad", ["nan", "empty", "backwards", "missing", "text"])
def test_garbled_edges_fail(bad):
    edges_s = train(count=5000)
    if bad == "nan":
        edges_s[40] = math.nan
    elif bad == "empty":
        edges_s = []
    elif bad == "backwards":
        edges_s[40], edges_s[41] = edges_s[41], edges_s[40]
    elif bad == "missing":
        edges_s = np.delete(edges_s, 40)
    else:
        edges_s = ["a"] * 10
    for measure in (edges.rms_jitter_s, lambda e: edges.spur_dbc(e, 4e6),
                    lambda e: edges.integrated_jitter_s(e, 1e6, 20e6)):
        with pytest.raises(ValueError):
            measure(edges_s)


@pytest.mark.parametrize("errors, swaps", [
    ([], []),
    ([1e-12] * 256, [0] * 256),
    ([math.nan] * 256, [0, 1] * 128),
    ([1e-12] * 256, [0, 2] * 128),
    ([1e-12] * 100, [0, 1] * 50),
    ([1e-12] * 256, [0, 1] * 127),
])
def test_garbled_misalignment_fails(errors, swaps):
    with pytest.raises(ValueError):
        edges.misalignment_s(errors, swaps)


def test_bad_frequencies_fail():
    with pytest.raises(ValueError):
        edges.spur_dbc(train(count=5000), 300e6)
    with pytest.raises(ValueError):
        edges.spur_dbc(train(count=5000), math.nan)
    with pytest.raises(ValueError):
        edges.integrated_jitter_s(train(), 20e6, 10e3)

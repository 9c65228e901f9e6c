# ==============================================================================
# test_loop_calibration.py   DTC calibration twin of the loop bench
# ==============================================================================
import sys
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import cosim  # noqa: E402
import loop  # noqa: E402

PS = 1e-12
BAND = 7
LOCAL = ([192, 208], [448e6, 452e6])
ENDS = (600e6, 330e6)
SPANS = {"g": 8, "r": 1, "o": 10}


def parameters(fine_ps, coarse_ps, local=LOCAL):
    return loop.calibration_parameters(SimpleNamespace(name="tt"), BAND, local, ENDS,
                                       (fine_ps * PS, coarse_ps * PS, 1e-9), 4 * PS)


# ------------------------------------------------------------------------------
# Settled levels
# ------------------------------------------------------------------------------
def test_settled_levels_known():
    levels = {"g": [496, 520, 510, 494, 495, 494, 493], "r": [88, 85, 82, 81, 81, 81, 81],
              "o": [0, 3, -2, 4, -5, 2, 1]}
    assert loop.settled_levels(levels, 4, SPANS) == {"g": 493, "r": 81, "o": 1}


# The last 10 updates of each ramp span 9 codes, one more than g's span.
@pytest.mark.parametrize("ramp, low, high", [(range(300, 318), 308, 317), (range(319, 301, -1), 302, 311)])
def test_settled_levels_ramp(ramp, low, high):
    with pytest.raises(ValueError, match=f"g spans {low} to {high}"):
        loop.settled_levels({"g": list(ramp), "r": [81] * 18, "o": [0] * 18}, 10, SPANS)


def test_settled_levels_at_the_span():
    found = loop.settled_levels({"g": list(range(300, 318)), "r": [81] * 18, "o": [0] * 18}, 9, SPANS)
    assert found == {"g": 317, "r": 81, "o": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_settled_levels_one_code_too_many(order):
    r = [80, 82][::order]
    with pytest.raises(ValueError, match="r spans 80 to 82"):
        loop.settled_levels({"g": [494] * 4, "r": [81] * 2 + r, "o": [0] * 4}, 3, SPANS)


@pytest.mark.parametrize("levels, tail", [
    ({}, 4),
    ({"g": [494.0] * 8, "r": [81] * 8, "o": [0] * 8}, 4),
    ({"g": [494] * 7 + [np.nan], "r": [81] * 8, "o": [0] * 8}, 4),
    ({"g": [[494] * 8], "r": [81] * 8, "o": [0] * 8}, 4),
    ({"g": "494", "r": [81] * 8, "o": [0] * 8}, 1),
    ({"g": [494] * 3, "r": [81] * 8, "o": [0] * 8}, 4),
    ({"g": [494] * 8, "r": [81] * 8, "o": [0] * 8, "d0": [16] * 8}, 4),
    ({"g": [494] * 8, "r": [81] * 8, "o": [0] * 8}, 0),
])
def test_settled_levels_garbled(levels, tail):
    with pytest.raises(ValueError):
        loop.settled_levels(levels, tail, SPANS)


# ------------------------------------------------------------------------------
# Twin calibration
# ------------------------------------------------------------------------------
# At FCW 11.25 u changes by half a half period at every update, so the
# dither never borrows and R stays at its reset of 88. g then puts the word
# of u = 1/2 on half the half period through R's split, which for a coarse
# step of fewer than 88 fine steps needs a larger g than the DTC's own
# half period over its fine step.
def split_delay_ps(word, fine_ps, coarse_ps, r=88):
    coarse = min(int(word // r), 15)
    return coarse * coarse_ps + (word - coarse * r) * fine_ps


@pytest.mark.parametrize("fine_ps, coarse_ps", [(2.25, 181.8), (3.5, 255.2), (4.0, 283.0)])
def test_twin_calibration_known(fine_ps, coarse_ps):
    found, first, means, dithered = loop.twin_calibration(parameters(fine_ps, coarse_ps), BAND)
    half_ps = 1e12 / (2 * float(loop.FCW_FRACTIONAL) * loop.F_REF)
    word = loop.D0_STEPS + means["g"] / 2
    delay = split_delay_ps(word, fine_ps, coarse_ps) - split_delay_ps(loop.D0_STEPS, fine_ps, coarse_ps)
    assert delay == pytest.approx(half_ps / 2, abs=fine_ps)
    assert means["r"] == 88 and found["r"] == 88 and dithered == 0
    assert means["o"] == pytest.approx(0, abs=0.5)
    assert abs(found["g"] - means["g"]) <= SPANS["g"]
    assert abs(found["o"]) <= 1
    assert first < 100


def test_twin_calibration_not_settled():
    # g still walks down from its first gears 100 updates after lock
    with pytest.raises(loop.CalibrationError, match="did not settle: g spans"):
        loop.twin_calibration(parameters(2.25, 182.25), BAND, cycles=580)


def test_twin_calibration_not_locked():
    with pytest.raises(loop.CalibrationError, match="did not lock in 30 updates"):
        loop.twin_calibration(parameters(2.25, 182.25), BAND, cycles=30)


def test_twin_calibration_fails_at_the_rail():
    # a fine step of 0.5 ps needs g above its rail of 1023
    with pytest.raises(loop.CalibrationError, match="cal_fail"):
        loop.twin_calibration(parameters(0.5, 60.0), BAND, cycles=6000)


@pytest.mark.parametrize("fine_ps, coarse_ps, local", [
    (-2.25, 182.25, LOCAL),
    (2.25, 0.0, LOCAL),
    (2.25, 182.25, ([192, 208], [452e6, 448e6])),
    (2.25, 182.25, ([192, 192], [448e6, 452e6])),
    (2.25, 182.25, ([192, 208], [448e6, np.nan])),
])
def test_calibration_parameters_garbled(fine_ps, coarse_ps, local):
    with pytest.raises(ValueError):
        parameters(fine_ps, coarse_ps, local)


# ------------------------------------------------------------------------------
# Build arguments
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, value", [("g", 1024), ("g", -1), ("o", 128), ("o", -129), ("r", 0),
                                         ("r", 128), ("d0", 256), ("o", 1.0)])
def test_build_refuses_a_dtc_setting(tmp_path, name, value):
    settings = {"g": 494, "o": 0, "d0": 16, "r": 81, name: value}
    with pytest.raises(ValueError, match=name.upper()):
        cosim.build(str(tmp_path / "logic"), Fraction(45, 4), 8, 256, 4, 32, 8, **settings)

# ==============================================================================
# test_model_lock.py   held lock and the worst lock case
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import controller as logic  # noqa: E402
from model import figures, loop, params  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_params_tt.json"
F_REF = 40e6
SETTLED = 240.0
UPDATES = 800


@pytest.fixture
def corner():
    return params.load(EXAMPLE)


def trace(rise, codes=None, falls=()):
    """Flag high from update rise on (low again over each (start, stop) of
    falls), with the code after each update settled at SETTLED unless given."""
    locked = np.zeros(UPDATES)
    if rise is not None:
        locked[rise:] = 1
    for start, stop in falls:
        locked[start:stop] = 0
    code = np.full(UPDATES, SETTLED) if codes is None else np.asarray(codes, dtype=float)
    return locked, code


def record(locked, codes):
    """A run whose update k set locked[k] and the code of period k + 1."""
    size = locked.size + 1
    columns = {name: np.zeros(size) for name in
               ("time_error_s", "t_inj_s", "tdc_q", "band", "swap", "inj_en", "cal_fail",
                "g", "o", "trim", "skip_n")}
    return loop.Record(dac=np.concatenate(([256.0], codes)), locked=np.append(locked, 0.0),
                       edges_s=np.zeros(0), edge_cycle=np.zeros(0), f_ref_hz=F_REF, **columns)


# ------------------------------------------------------------------------------
# Held lock
# ------------------------------------------------------------------------------
def test_known_lock_update():
    codes = np.full(UPDATES, SETTLED)
    codes[:60] = SETTLED + 30
    locked, codes = trace(60, codes)
    update, settled = loop.held_lock(locked, codes, tail=200)
    assert update == 60
    assert settled == pytest.approx(SETTLED)


def test_lock_time_of_a_run_counts_the_code_after_the_update():
    # update 59 raised the flag; the code it set (dac[60]) is settled
    codes = np.full(UPDATES, SETTLED)
    codes[:59] = SETTLED - 25
    locked, codes = trace(59, codes)
    run = record(locked[:-1], codes[:-1])
    assert loop.lock_update(run)[0] == 59
    assert loop.lock_time_s(run) == pytest.approx(60 / F_REF)


def test_false_lock_does_not_count():
    # locked high from 40 with the code 20 LSB fast until 300
    codes = np.full(UPDATES, SETTLED)
    codes[:300] = SETTLED + 20
    locked, codes = trace(40, codes)
    assert loop.held_lock(locked, codes, tail=200)[0] == 300


def test_tolerance_is_eight_codes():
    # 6 LSB off counts as locked, 12 LSB off does not
    near = np.full(UPDATES, SETTLED)
    near[:100] = SETTLED - 6
    far = np.full(UPDATES, SETTLED)
    far[:100] = SETTLED + 12
    assert loop.held_lock(*trace(50, near), tail=200)[0] == 50
    assert loop.held_lock(*trace(50, far), tail=200)[0] == 100


def test_settled_code_is_the_tail_mean():
    codes = np.full(UPDATES, SETTLED)
    codes[-200:] = SETTLED + np.tile([-2.0, 4.0], 100)
    codes[:300] = SETTLED - 8
    update, settled = loop.held_lock(*trace(100, codes), tail=200)
    assert settled == pytest.approx(SETTLED + 1)
    # SETTLED - 8 lies 9 codes below the tail mean
    assert update == 300


def test_lock_that_drops_before_the_end():
    locked, codes = trace(50, falls=[(700, UPDATES)])
    assert loop.held_lock(locked, codes, tail=50)[0] is None
    assert math.isinf(loop.lock_time_s(record(locked, codes)))


def test_lock_that_drops_and_returns_counts_from_the_return():
    locked, codes = trace(50, falls=[(120, 180)])
    assert loop.held_lock(locked, codes, tail=200)[0] == 180


def test_code_that_leaves_the_window_after_lock():
    codes = np.full(UPDATES, SETTLED)
    codes[400] = SETTLED + 9
    assert loop.held_lock(*trace(50, codes), tail=200)[0] == 401


def test_lock_inside_the_tail_does_not_count():
    assert loop.held_lock(*trace(UPDATES - 100), tail=200)[0] is None
    assert loop.held_lock(*trace(UPDATES - 200), tail=200)[0] == UPDATES - 200


def test_never_locked_is_infinite():
    locked, codes = trace(None)
    assert loop.held_lock(locked, codes, tail=200)[0] is None
    assert math.isinf(loop.lock_time_s(record(locked, codes)))


@pytest.mark.parametrize("locked, codes, tail", [
    ([], [], 1),
    ([0, 1, 1], [240, 240], 1),
    ([0, 1, 2], [240, 240, 240], 1),
    ([0, 1, 1], [240, math.nan, 240], 1),
    ([0, 1, 1], [240, math.inf, 240], 1),
    ([0, 1, 1], ["240", "x", "240"], 1),
    ([[0, 1], [1, 1]], [[240, 240], [240, 240]], 1),
    ([0, 1, 1], [240, 240, 240], 0),
    ([0, 1, 1], [240, 240, 240], 4),
    ([0, 1, 1], [240, 240, 240], 1.5),
    (None, [240, 240, 240], 1),
])
def test_garbled_input_fails(locked, codes, tail):
    with pytest.raises((ValueError, TypeError)):
        loop.held_lock(locked, codes, tail)


def test_tail_of_a_short_run(corner):
    assert loop.lock_tail(record(*trace(10))) == (UPDATES) // 4
    long = record(np.ones(4000), np.full(4000, SETTLED))
    assert loop.lock_tail(long) == loop.LOCK_TAIL


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------
def case(time_s, phase):
    return dict(sign=1, phase=phase, time_s=time_s, update=None, code_error=math.nan,
                rise=None, rise_error=math.nan)


@pytest.mark.parametrize("times, phase", [
    ((2e-6, 9e-6, 4e-6), 1),
    ((9e-6, 2e-6, 4e-6), 0),
    ((4e-6, 2e-6, 9e-6), 2),
    ((4e-6, math.inf, 9e-6), 1),
    ((math.inf, 4e-6, 9e-6), 0),
])
def test_worst_is_the_longest_in_any_order(times, phase):
    assert figures.worst_lock([case(time, index) for index, time in enumerate(times)])["phase"] == phase


@pytest.mark.parametrize("cases", [[], [case(math.nan, 0), case(1e-6, 1)],
                                   [case(1e-6, 0), case(math.nan, 1)], [case(None, 0)]])
def test_worst_of_garbled_cases_fails(cases):
    with pytest.raises(ValueError):
        figures.worst_lock(cases)


# ------------------------------------------------------------------------------
# Start phases and preset errors
# ------------------------------------------------------------------------------
def test_start_errors_span_one_ring_period(corner):
    period = 1 / (11.25 * F_REF)
    errors = figures.start_errors_s(corner, 11.25)
    assert errors.size == figures.LOCK_PHASES
    assert np.all(np.abs(errors) <= period / 2)
    assert np.sort(errors)[0] == pytest.approx(-period / 2)
    assert np.diff(np.sort(errors)) == pytest.approx(np.full(19, period / 20))


def test_preset_shift_from_the_dac_gain(corner):
    # the example's band 7 moves 0.040 % a code, so 1.3 % is 32.5 codes
    band, code, shift = figures.preset_codes(corner, 11.25)
    assert (band, code) == loop.presets(corner, 11.25)
    assert shift == 32
    assert figures.preset_codes(corner, 11.25, error=0.0065)[2] == 16


def test_cases_run_both_presets_over_every_phase(corner, monkeypatch):
    monkeypatch.setattr(figures, "LOCK_PHASES", 2)
    monkeypatch.setattr(figures, "LOCK_CYCLES", 600)
    presets, starts = [], []
    real_run = loop.run

    def spy(params, fcw, cycles, **keywords):
        presets.append(keywords["settings"][logic.PRESET] & 0x1ff)
        starts.append(keywords["start_error_s"])
        return real_run(params, fcw, cycles, **keywords)

    monkeypatch.setattr(loop, "run", spy)
    cases = figures.lock_cases(corner)
    _, code, _ = figures.preset_codes(corner, 11.25)
    assert presets == [code + 32, code + 32, code - 32, code - 32]
    assert starts[0] != starts[1] and starts[:2] == starts[2:]
    assert [(item["sign"], item["phase"]) for item in cases] == [(1, 0), (1, 1), (-1, 0), (-1, 1)]
    for item in cases:
        assert item["time_s"] < 20e-6
        assert abs(item["code_error"]) <= loop.LOCK_TOLERANCE_LSB


def test_lock_figures_name_the_worst_case(corner, monkeypatch):
    worst = dict(sign=-1, phase=7, time_s=12e-6, update=479, code_error=-3.0, rise=45,
                 rise_error=21.0)
    cases = [case(2e-6, 0), worst, case(math.inf, 3) | dict(time_s=5e-6)]
    monkeypatch.setattr(figures, "lock_cases", lambda *arguments, **keywords: cases)
    result = figures.lock_figures(corner)
    assert result["lock_us"] == pytest.approx(12)
    assert result["lock_worst_preset_pct"] == pytest.approx(-1.3)
    assert result["lock_worst_phase"] == 7
    assert result["lock_worst_update"] == 479
    assert result["lock_worst_rise_error_lsb"] == 21
    assert result["lock_false_rises"] == 1
    assert result["lock_missed_runs"] == 0


def test_lock_figures_of_a_run_that_never_locks(corner, monkeypatch):
    cases = [case(2e-6, 0), case(math.inf, 1)]
    monkeypatch.setattr(figures, "lock_cases", lambda *arguments, **keywords: cases)
    result = figures.lock_figures(corner)
    assert math.isinf(result["lock_us"])
    assert result["lock_missed_runs"] == 1
    assert "lock_worst_update" not in result

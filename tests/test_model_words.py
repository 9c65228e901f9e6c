# ==============================================================================
# test_model_words.py   figures of the user's configuration over words
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import __main__ as entry  # noqa: E402
from model import controller as logic  # noqa: E402
from model import figures, loop, params  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_params_tt.json"
WORDS = (10.7, 11.1, 11.25, 12.37)
USER_KEYS = {logic.CONTROL, logic.FCW_LOW, logic.FCW_HIGH, logic.PRESET}


@pytest.fixture
def corner():
    return params.load(EXAMPLE)


def record(locked, size=figures.SETTLE_CYCLES + figures.MEASURE_CYCLES):
    columns = {name: np.zeros(size) for name in
               ("time_error_s", "t_inj_s", "tdc_q", "dac", "band", "swap", "inj_en", "cal_fail",
                "g", "o", "trim", "skip_n")}
    return loop.Record(locked=np.full(size, float(locked)), edges_s=np.zeros(0),
                       edge_cycle=np.zeros(0), f_ref_hz=40e6, **columns)


# ------------------------------------------------------------------------------
# Worst over the words
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, word", [
    ((3.0, 9.0, 4.0, 2.0), 11.1),
    ((9.0, 3.0, 2.0, 4.0), 10.7),
    ((2.0, 4.0, 3.0, 9.0), 12.37),
    ((4.0, 2.0, 9.0, 3.0), 11.25),
])
def test_worst_word_in_any_order(values, word):
    assert figures.worst_word(dict(zip(WORDS, values)), WORDS) == (9.0, word)


def test_first_of_equal_words():
    assert figures.worst_word(dict(zip(WORDS, (1.0, 7.0, 7.0, 2.0))), WORDS)[1] == 11.1


@pytest.mark.parametrize("values, word", [
    ((3.0, math.inf, 4.0, 2.0), 11.1),
    ((math.inf, 3.0, 4.0, 2.0), 10.7),
    ((3.0, 4.0, 2.0, math.inf), 12.37),
])
def test_run_without_lock_is_the_worst(values, word):
    assert figures.worst_word(dict(zip(WORDS, values)), WORDS) == (math.inf, word)


def test_extra_words_are_ignored():
    values = dict(zip(WORDS, (1.0, 2.0, 3.0, 4.0))) | {11.0: 50.0}
    assert figures.worst_word(values, WORDS) == (4.0, 12.37)


@pytest.mark.parametrize("values", [
    {},
    dict(zip(WORDS[:3], (1.0, 2.0, 3.0))),
    dict(zip(WORDS, (1.0, math.nan, 3.0, 4.0))),
    dict(zip(WORDS, (math.nan, 1.0, 3.0, 4.0))),
    dict(zip(WORDS, (1.0, 2.0, 3.0, None))),
    dict(zip(WORDS, (1.0, "2.0", 3.0, 4.0))),
    dict(zip(WORDS, (1.0, True, 3.0, 4.0))),
])
def test_missing_or_garbled_figure_fails(values):
    with pytest.raises(ValueError):
        figures.worst_word(values, WORDS)


def test_no_words_fails():
    with pytest.raises(ValueError):
        figures.worst_word({11.1: 1.0}, words=())


# ------------------------------------------------------------------------------
# Runs with the user's registers
# ------------------------------------------------------------------------------
def test_lock_cases_of_the_user_leave_the_rest_at_reset(corner, monkeypatch):
    monkeypatch.setattr(figures, "LOCK_PHASES", 1)
    seen = []
    monkeypatch.setattr(loop, "run", lambda *arguments, **keywords:
                        seen.append(keywords["settings"]) or record(locked=0))
    cases = figures.lock_cases(corner, 12.37, user=True)
    assert len(cases) == 2 and all(math.isinf(case["time_s"]) for case in cases)
    band, code, shift = figures.preset_codes(corner, 12.37)
    assert [set(settings) for settings in seen] == [USER_KEYS, USER_KEYS]
    assert [settings[logic.PRESET] for settings in seen] == [band << 9 | code + shift,
                                                             band << 9 | code - shift]
    word = seen[0][logic.FCW_HIGH] << 16 | seen[0][logic.FCW_LOW]
    assert word == round(12.37 * 2 ** 16)


def test_bench_lock_cases_keep_their_registers(corner, monkeypatch):
    monkeypatch.setattr(figures, "LOCK_PHASES", 1)
    seen = []
    monkeypatch.setattr(loop, "run", lambda *arguments, **keywords:
                        seen.append(keywords["settings"]) or record(locked=0))
    figures.lock_cases(corner, 11.25)
    assert logic.TRIM in seen[0] and logic.SLOPE in seen[0]


@pytest.mark.parametrize("fcw", WORDS)
def test_no_configuration_writes_the_dtc_calibration(corner, fcw):
    # R, g and o come from the logic's calibration, never from the DTC bench
    for settings in (loop.user_registers(corner, fcw), loop.registers(corner, fcw)):
        assert not {logic.DTC, logic.GAIN, logic.OFFSET} & set(settings)
        control = logic.Controller(dict(settings))
        assert (control.outputs().g, control.outputs().o) == (logic.RESET_VALUES[logic.GAIN], 0)


def test_user_misalignment_of_a_run_without_lock_is_infinite(corner, monkeypatch):
    seen = []
    monkeypatch.setattr(loop, "run", lambda *arguments, **keywords:
                        seen.append(keywords["settings"]) or record(locked=0))
    assert math.isinf(figures.user_misalignment_ps(corner, 10.7))
    assert set(seen[0]) == USER_KEYS


def test_word_figures_visit_every_word(corner, monkeypatch):
    lock_s = {10.7: 4e-6, 11.1: 30e-6, 11.25: 5e-6, 12.37: math.inf}
    skew_ps = {10.7: 12.0, 11.1: 3.0, 11.25: 2.0, 12.37: 1.0}

    def cases(params, fcw, controller=None, user=False):
        assert user
        return [dict(sign=1, phase=0, time_s=lock_s[fcw] / 2),
                dict(sign=-1, phase=0, time_s=lock_s[fcw])]

    monkeypatch.setattr(figures, "lock_cases", cases)
    monkeypatch.setattr(figures, "user_misalignment_ps",
                        lambda params, fcw, **keywords: skew_ps[fcw])
    lock, misalignment = figures.user_word_figures(corner, WORDS)
    assert lock == pytest.approx({word: 1e6 * value for word, value in lock_s.items()})
    assert misalignment == skew_ps
    assert figures.worst_word(lock, WORDS) == (math.inf, 12.37)
    assert figures.worst_word(misalignment, WORDS) == (12.0, 10.7)
    # the same figures, word by word, from worker processes
    assert figures.user_word_figures(corner, WORDS, jobs=3) == (lock, misalignment)


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5"])
def test_model_jobs_must_be_a_whole_number(monkeypatch, text):
    monkeypatch.setenv("MODEL_JOBS", text)
    with pytest.raises(SystemExit):
        entry.jobs()


def test_model_jobs_from_the_environment(monkeypatch):
    monkeypatch.setenv("MODEL_JOBS", "3")
    assert entry.jobs() == 3
    monkeypatch.delenv("MODEL_JOBS")
    assert 1 <= entry.jobs() <= 4


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
def test_main_prints_the_worst_and_its_word(monkeypatch, capsys):
    results = {"jitter_ps": 4.0, "frac_spur_fcw": 11.1, "frac_spur_mhz": 4.0,
               "lock_words_us": 30.0, "lock_words_fcw": 11.1,
               "lock_words_by_fcw": {10.7: 4.0, 11.1: 30.0, 11.25: 5.0, 12.37: 6.0},
               "misalignment_words_ps": math.inf, "misalignment_words_fcw": 12.37,
               "misalignment_words_by_fcw": {10.7: 1.0, 11.1: 2.0, 11.25: 3.0, 12.37: math.inf}}
    monkeypatch.setattr(figures, "all_figures", lambda corner, jobs=1: dict(results))
    assert entry.main(["model", str(EXAMPLE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "lock_words_us = 30" in lines
    assert "misalignment_words_ps = inf" in lines
    assert not any(line.startswith(("lock_words_fcw", "misalignment_words_fcw")) for line in lines)
    worst = [line for line in lines if "is worst at FCW" in line]
    assert worst[0].startswith("note: lock_words_us is worst at FCW 11.1 of 10.7 (4 us)")
    assert worst[1].startswith("note: misalignment_words_ps is worst at FCW 12.37 ")
    assert worst[1].endswith("12.37 (inf ps)")


def test_the_words_span_the_range():
    words = figures.USER_FCWS
    assert len(set(words)) == len(words) >= 17
    assert min(words) < 10.1 and max(words) > 12.4
    assert all(10 <= word < 12.5 for word in words)
    # words near an integer, with four residues, and the four of the first rows
    assert {10.05, 10.375, 10.95, 11.875, 12.05, 10.7, 11.1, 11.25, 12.37} <= set(words)

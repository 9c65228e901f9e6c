# ==============================================================================
# test_logic_cases.py   trace judges and results of the logic cases
# ==============================================================================
import json
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_cases  # noqa: E402
from logic_cases import (  # noqa: E402
    check_listed, count_error, dtc_slope_ps, edges_per_period, false_locks, falls, fcw_word,
    half_period_error_ps, held_from, ideal_gain, ideal_offset, read_finished, read_results,
    rises, settled, static_errors_ps, tally, true_lock, worst,
)

NAMES = ("integer_lock", "relock", "dac_end")


# ------------------------------------------------------------------------------
# Frequency word
# ------------------------------------------------------------------------------
def test_fcw_word_known_values():
    assert fcw_word(11) == 11 << 16
    assert fcw_word(Fraction(45, 4)) == 0xB4000
    assert fcw_word(Fraction(12, 1) + Fraction(1, 2**16)) == 0xC0001


@pytest.mark.parametrize("fcw", [Fraction(1, 3), 16, 0, -1])
def test_fcw_word_refuses(fcw):
    with pytest.raises(ValueError):
        fcw_word(fcw)


# ------------------------------------------------------------------------------
# Trace judges
# ------------------------------------------------------------------------------
def test_rises_and_falls_are_not_swapped():
    trace = [0, 0, 1, 1, 0, 1, 1, 1, 0]
    assert rises(trace) == [2, 5]
    assert falls(trace) == [4, 8]
    assert rises([1, 1]) == [] and falls([0, 0]) == []


def test_held_from():
    trace = [0, 1, 1, 0, 1, 1, 1]
    assert held_from(trace, 4)
    assert not held_from(trace, 1)
    assert not held_from(trace, 0)
    with pytest.raises(ValueError):
        held_from(trace, 7)


@pytest.mark.parametrize("trace", [[], [0, 2, 1], [0, None]])
def test_judges_refuse_garbled_traces(trace):
    with pytest.raises(ValueError):
        rises(trace)
    with pytest.raises(ValueError):
        falls(trace)


def test_settled_takes_the_tail():
    mean, spread = settled([500, 400, 300, 100, 104, 102], 3)
    assert mean == pytest.approx(102)
    assert spread == pytest.approx(4)
    mean, spread = settled([104, 100, 102], 3)
    assert (mean, spread) == (pytest.approx(102), pytest.approx(4))
    with pytest.raises(ValueError):
        settled([1, 2], 3)
    with pytest.raises(ValueError):
        settled([1.0, float("nan")], 2)


def test_edges_per_period():
    counts = [16, 16, 11, 12, 11, 11, 12]
    assert edges_per_period(counts, 2, 7) == [11, 12]
    assert edges_per_period(counts, 4, 6) == [11]
    with pytest.raises(ValueError):
        edges_per_period(counts, 5, 8)
    with pytest.raises(ValueError):
        edges_per_period(counts, 3, 3)


# ------------------------------------------------------------------------------
# Results and tally
# ------------------------------------------------------------------------------
def test_read_results_passes_fails_and_missing():
    passed = read_results(CASES / "logic_cases_results.xml", NAMES)
    assert passed == {"integer_lock": True, "relock": False, "dac_end": False}


def test_read_results_refuses_garbled(tmp_path):
    garbled = tmp_path / "results.xml"
    garbled.write_text("<testsuites><testsuite><testcase name='integer_lock'>")
    with pytest.raises(ValueError):
        read_results(garbled, NAMES)
    with pytest.raises(FileNotFoundError):
        read_results(tmp_path / "absent.xml", NAMES)


def test_read_finished(tmp_path):
    records = tmp_path / "finished.jsonl"
    records.write_text(json.dumps({"case": "integer_lock", "summary": "locked at 40"}) + "\n\n"
                       + json.dumps({"case": "relock"}) + "\n")
    assert sorted(read_finished(records)) == ["integer_lock", "relock"]
    assert read_finished(tmp_path / "absent.jsonl") == {}
    records.write_text('{"case": "integer_lock"}\n{"summary": "no name"}\n')
    with pytest.raises(ValueError):
        read_finished(records)
    records.write_text('{"case": "integer_lock"\n')
    with pytest.raises(ValueError):
        read_finished(records)


def test_tally_counts_only_finished_cases():
    passed = {"integer_lock": True, "relock": False, "dac_end": False}
    finished = {"integer_lock": {}, "relock": {}}
    assert tally(passed, finished, NAMES) == (2, 2, 0)
    assert tally({}, {}, NAMES) == (3, 0, 0)
    assert tally(dict.fromkeys(NAMES, True), dict.fromkeys(NAMES, {}), NAMES) == (0, 3, 0)


def test_tally_keeps_listed_misses_out_of_failures():
    passed = {"integer_lock": True, "relock": False, "dac_end": False}
    finished = dict.fromkeys(NAMES, {})
    # a failing listed case is a listed miss, a passing one counts nowhere
    assert tally(passed, finished, NAMES, {"dac_end": "why"}) == (1, 3, 1)
    assert tally(passed, finished, NAMES, {"relock": "why", "dac_end": "why"}) == (0, 3, 2)
    assert tally(passed, finished, NAMES, {"integer_lock": "why"}) == (2, 3, 0)
    # a listed case that never finished still runs as a miss
    assert tally(passed, {}, NAMES, {"relock": "why"}) == (1, 0, 1)


def test_listed_misses_refused():
    check_listed({"dac_end": "why"}, NAMES, first=("integer_lock",))
    for listed, first in (({"fcw_carry": "why"}, ()), ({"dac_end": "why"}, ("dac_end",)),
                          ({"dac_end": ""}, ()), ({"dac_end": None}, ())):
        with pytest.raises(ValueError):
            check_listed(listed, NAMES, first=first)
    # the bench's own list holds none of the first cases
    check_listed(logic_cases.LISTED_MISSES, logic_cases.CASES)
    assert not set(logic_cases.LISTED_MISSES) & set(logic_cases.FIRST_CASES)


def test_run_cases_fails_without_sources(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_cases, "ROOT", tmp_path)
    monkeypatch.setattr(logic_cases, "BENCH", tmp_path / "tests" / "cocotb")
    failures, cases = logic_cases.run_cases(tmp_path / "work")
    assert (failures, cases) == (len(logic_cases.CASES), 0)


# ------------------------------------------------------------------------------
# Edge count and calibration targets
# ------------------------------------------------------------------------------
def test_count_error():
    assert count_error([11, 12, 11, 11], Fraction(45, 4)) == 0
    assert count_error([11, 11, 11, 11], Fraction(45, 4)) == -1
    assert count_error([12] * 4, 11) == 4
    with pytest.raises(ValueError):
        count_error([], 11)
    with pytest.raises(ValueError):
        count_error([11, -1], 11)


def test_dtc_slope_of_a_linear_dtc():
    fine = [2.0 * code for code in range(128)]
    coarse = [200.0 * tap for tap in range(16)]
    assert dtc_slope_ps(fine, coarse, 100, 0, 1000) == pytest.approx(2.0)
    # a coarse step longer than R fine steps raises the mean step
    coarse = [210.0 * tap for tap in range(16)]
    assert dtc_slope_ps(fine, coarse, 100, 0, 1000) == pytest.approx(2.1, rel=0.01)
    with pytest.raises(ValueError):
        dtc_slope_ps(fine, coarse, 100, 0, 1600)
    with pytest.raises(ValueError):
        dtc_slope_ps(fine, coarse, 0, 0, 100)
    with pytest.raises(ValueError):
        dtc_slope_ps(fine, coarse, 100, 50, 50)


def test_half_period_error():
    fine = [2.0 * code for code in range(128)]
    coarse = [200.0 * tap for tap in range(16)]
    assert half_period_error_ps(fine, coarse, 100, 550, 64, 1100.0) == pytest.approx(0.0)
    assert half_period_error_ps(fine, coarse, 100, 560, 64, 1100.0) == pytest.approx(20.0)
    # an R one code above the plant's ratio shortens the span by about 1 %
    coarse = [198.0 * tap for tap in range(16)]
    assert half_period_error_ps(fine, coarse, 100, 550, 64, 1100.0) == pytest.approx(-11.0, abs=0.1)
    with pytest.raises(ValueError):
        half_period_error_ps(fine, coarse, 100, 0, 64, 1100.0)


def test_ideal_gain_and_offset():
    assert ideal_gain(1111.1, 1.9) == pytest.approx(584.8, abs=0.1)
    with pytest.raises(ValueError):
        ideal_gain(1111.1, 0)
    # a late inverted edge asks for a negative offset, a late falling edge for a positive one
    assert ideal_offset(20.0, 0.0, 2.0) == pytest.approx(-10)
    assert ideal_offset(0.0, 4.0, 2.0) == pytest.approx(1)
    assert ideal_offset(20.0, 4.0, 2.0) == pytest.approx(-9)
    with pytest.raises(ValueError):
        ideal_offset(20.0, 0.0, -2.0)


# ------------------------------------------------------------------------------
# Whole run with known outcomes
# ------------------------------------------------------------------------------
def test_run_cases_counts_crashes_and_misses(tmp_path, monkeypatch, capsys):
    monkeypatch.syspath_prepend(str(CASES))
    monkeypatch.setattr(logic_cases, "TEST_MODULE", "logic_cases_outcomes")
    monkeypatch.setattr(logic_cases, "CASES", NAMES)
    monkeypatch.setattr(logic_cases, "LISTED_MISSES", {})
    assert logic_cases.run_cases(tmp_path) == (2, 2)
    assert "listed_misses = 0\n" in capsys.readouterr().out


def test_run_cases_prints_listed_misses(tmp_path, monkeypatch, capsys):
    monkeypatch.syspath_prepend(str(CASES))
    monkeypatch.setattr(logic_cases, "TEST_MODULE", "logic_cases_outcomes")
    monkeypatch.setattr(logic_cases, "CASES", NAMES)
    monkeypatch.setattr(logic_cases, "FIRST_CASES", ())
    monkeypatch.setattr(logic_cases, "LISTED_MISSES", {"dac_end": "misses a check",
                                                       "integer_lock": "passes now"})
    assert logic_cases.run_cases(tmp_path) == (1, 2)
    out = capsys.readouterr().out
    assert "listed_misses = 1\n" in out
    assert "listed dac_end: missed; misses a check\n" in out
    assert "listed integer_lock: passed; passes now\n" in out
    assert "case dac_end: FAILED" in out


def test_run_cases_refuses_a_first_case_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_cases, "LISTED_MISSES", {"relock": "hidden"})
    failures, cases = logic_cases.run_cases(tmp_path / "work")
    assert (failures, cases) == (len(logic_cases.CASES), 0)


# ------------------------------------------------------------------------------
# Lock from a start phase
# ------------------------------------------------------------------------------
def test_false_lock_found():
    # locked high with the code 20 LSB off its settled 300, then at it
    locked = [0, 1, 1, 1, 1, 1]
    codes = [280, 280, 320, 301, 299, 300]
    assert false_locks(locked, codes, 300, 8) == [1, 2]
    assert false_locks(locked, codes, 300, 20) == []
    assert true_lock(locked, codes, 300, 8) == 3
    # the same flags over a code that is always 20 off never lock
    assert true_lock(locked, [320] * 6, 300, 8) is None


def test_lock_not_held():
    assert true_lock([0, 1, 1, 1, 0, 0], [300] * 6, 300, 8) is None
    assert true_lock([0, 1, 0, 1, 1, 1], [300] * 6, 300, 8) == 3
    # the code leaving the band at the end breaks the hold as well
    assert true_lock([1] * 5, [300, 300, 300, 300, 309], 300, 8) is None


@pytest.mark.parametrize("locked, codes", [
    ([], []), ([0, 2], [300, 300]), ([0, 1], [300]), ([0, 1], [300, float("nan")]),
    ([0, 1], [300, "x"])])
def test_lock_judges_refuse_garbled(locked, codes):
    with pytest.raises(ValueError):
        false_locks(locked, codes, 300, 8)
    with pytest.raises(ValueError):
        true_lock(locked, codes, 300, 8)


def test_static_errors_by_window():
    nan = float("nan")
    # the skipped period's own error (nan) and the injection after it are left out
    errors = [1e-9, 10e-12, 20e-12, nan, 500e-12, 12e-12, -4e-12, -8e-12]
    follows = [1, 1, 1, 1, 0, 1, 1, 1]
    assert static_errors_ps(errors, follows, 1, 3) == [pytest.approx(15), pytest.approx(4)]
    assert static_errors_ps(errors, follows, 4, 4) == [pytest.approx(0)]
    with pytest.raises(ValueError):
        static_errors_ps(errors, follows, 6, 3)
    with pytest.raises(ValueError):
        static_errors_ps(errors, follows[:-1], 0, 2)
    with pytest.raises(ValueError):
        static_errors_ps([nan, nan], [1, 1], 0, 2)
    with pytest.raises(ValueError):
        static_errors_ps([], [], 0, 1)


def test_worst_in_both_orders():
    assert worst([3.0, -16.0, 15.5]) == -16.0
    assert worst([15.5, -16.0, 3.0]) == -16.0
    assert worst([-2.0, 14.0]) == worst([14.0, -2.0]) == 14.0
    with pytest.raises(ValueError):
        worst([])

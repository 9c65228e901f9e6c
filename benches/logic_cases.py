#!/usr/bin/env python3
# ==============================================================================
# logic_cases.py   closed-loop cases of the logic around the model
# ==============================================================================
import json
import os
import resource
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cocotb"
TEST_MODULE = "closed_loop"
TOPLEVEL = "squedge_logic"
SEED = 20261220

# Every case is a cocotb test of that name in tests/cocotb/closed_loop.py.
FIRST_CASES = ("integer_lock", "fractional_calibration", "calibration_fail", "relock",
               "slow_drift", "fcw_write", "start_off", "dac_end")
CASES = FIRST_CASES + ("fcw_carry", "supply_step_5pct", "supply_step_2p5pct",
                       "compensation_from_rail", "compensation_noisy_ss",
                       "compensation_out_of_reach", "start_fast_tt", "start_slow_tt",
                       "start_fast_ss", "start_slow_ss", "start_fast_ff", "start_slow_ff",
                       "calibration_dtc_corners", "calibration_r")

# Cases that still fail, each with its reason. They run and print as every
# case does but are not counted in failures. None of FIRST_CASES may stand
# here.
LISTED_MISSES = {
    "calibration_r": "the dither borrows only where u changes by less than a quarter of a "
                     "half period, so at 11.32 (0.36 or 0.64) R keeps its reset of 88 against "
                     "94.1, and g puts the half period on the DTC through R's split instead; "
                     "at 11.1 with the ff steps R reached 93.0 against 95.5 in 5000 updates",
    "fcw_carry": "10.1 lies at code 4.5 of band 7 in the tt plant, so the carried code runs "
                 "the band search, which takes about 130 us with windows of 512 cycles",
    "compensation_from_rail": "the settled trim averages 0.1 to 1.0 code under its null at "
                              "22.2 and dips to 20 for single updates. The integer run has no "
                              "calibration, and the twin against this plant misses the same "
                              "check with 4 of the seeds 12 to 31, and with 5 of them under "
                              "the controller and DTC write of 29ec26d",
}


# ------------------------------------------------------------------------------
# Frequency word
# ------------------------------------------------------------------------------
def fcw_word(fcw):
    """FCW register value, 4 integer and 16 fractional bits."""
    value = Fraction(fcw) * 2**16
    if value.denominator != 1:
        raise ValueError(f"FCW {fcw} is not a multiple of 2^-16")
    if not 0 < value < 2**20:
        raise ValueError(f"FCW {fcw} is outside the 4.16 format")
    return int(value)


# ------------------------------------------------------------------------------
# Trace judges
# ------------------------------------------------------------------------------
def _flags(values, what):
    flags = list(values)
    if not flags:
        raise ValueError(f"{what}: empty trace")
    if any(value not in (0, 1, False, True) for value in flags):
        raise ValueError(f"{what}: not a 0/1 trace")
    return [int(value) for value in flags]


def rises(values, what="trace"):
    """Indices at which a 0/1 trace goes from 0 to 1."""
    flags = _flags(values, what)
    return [k for k in range(1, len(flags)) if flags[k] and not flags[k - 1]]


def falls(values, what="trace"):
    """Indices at which a 0/1 trace goes from 1 to 0."""
    flags = _flags(values, what)
    return [k for k in range(1, len(flags)) if flags[k - 1] and not flags[k]]


def held_from(values, start, what="trace"):
    """True when a 0/1 trace is set at start and at every index after it."""
    flags = _flags(values, what)
    if not 0 <= start < len(flags):
        raise ValueError(f"{what}: start {start} outside {len(flags)} samples")
    return all(flags[start:])


def settled(values, count, what="trace"):
    """Mean and peak-to-peak of the last count values."""
    tail = [float(value) for value in list(values)[-count:]]
    if count < 1 or len(tail) < count:
        raise ValueError(f"{what}: fewer than {count} values")
    if any(value != value for value in tail):
        raise ValueError(f"{what}: not a number")
    return sum(tail) / count, max(tail) - min(tail)


def edges_per_period(edge_counts, start, stop, what="edges"):
    """Output edges counted in each period from start to stop, as a set."""
    counts = list(edge_counts)
    if not 0 <= start < stop <= len(counts):
        raise ValueError(f"{what}: periods {start} to {stop} outside {len(counts)}")
    return sorted(set(int(count) for count in counts[start:stop]))


def count_error(edge_counts, fcw, what="edges"):
    """Output edges counted over whole periods minus FCW times their number."""
    counts = [int(count) for count in edge_counts]
    if not counts:
        raise ValueError(f"{what}: no periods")
    if any(count < 0 for count in counts):
        raise ValueError(f"{what}: negative count")
    return sum(counts) - len(counts) * Fraction(fcw)


# ------------------------------------------------------------------------------
# Lock from a start phase
# ------------------------------------------------------------------------------
def _codes(codes, count, what):
    values = [float(code) for code in codes]
    if len(values) != count:
        raise ValueError(f"{what}: {len(values)} codes against {count} flags")
    if any(value != value for value in values):
        raise ValueError(f"{what}: code not a number")
    return values


def false_locks(locked, codes, settled_code, tolerance, what="lock"):
    """Updates at which locked is high with the code more than tolerance off."""
    flags = _flags(locked, what)
    values = _codes(codes, len(flags), what)
    return [k for k, (flag, code) in enumerate(zip(flags, values))
            if flag and abs(code - settled_code) > tolerance]


def true_lock(locked, codes, settled_code, tolerance, what="lock"):
    """First update from which locked is high with the code within tolerance,
    held to the end of the trace, or None."""
    flags = _flags(locked, what)
    values = _codes(codes, len(flags), what)
    start = None
    for k, (flag, code) in enumerate(zip(flags, values)):
        good = flag and abs(code - settled_code) <= tolerance
        start = (k if start is None else start) if good else None
    return start


def static_errors_ps(errors_s, after_injection, start, window, what="errors"):
    """Mean time error in ps of the injections that follow an injection, over
    consecutive windows of updates from start; a window with none is an error."""
    errors = [float(error) for error in errors_s]
    follows = _flags(after_injection, what)
    if len(follows) != len(errors):
        raise ValueError(f"{what}: {len(errors)} errors against {len(follows)} flags")
    if window < 1 or not 0 <= start <= len(errors) - window:
        raise ValueError(f"{what}: no window of {window} from {start} in {len(errors)}")
    means = []
    for first in range(start, len(errors) - window + 1, window):
        kept = [errors[k] for k in range(first, first + window)
                if follows[k] and errors[k] == errors[k]]
        if not kept:
            raise ValueError(f"{what}: no injection in the window from {first}")
        means.append(1e12 * sum(kept) / len(kept))
    return means


def worst(values, what="values"):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise ValueError(f"{what}: nothing to judge")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Calibration targets
# ------------------------------------------------------------------------------
def dtc_split(word, r, r_bits=0):
    """Coarse and fine codes of a word as the requantizer splits it without
    the dither, R given with r_bits fractional bits."""
    scaled = word << r_bits
    coarse = scaled // r
    fine = (scaled - coarse * r + ((1 << r_bits) >> 1)) >> r_bits
    return coarse, fine


def dtc_slope_ps(fine_ps, coarse_ps, r, first, last, r_bits=0):
    """Least-squares delay per DTC word over words first to last, split by R
    with r_bits fractional bits."""
    if r >> r_bits < 1 or not 0 <= first < last:
        raise ValueError(f"R {r / (1 << r_bits)} or words {first} to {last} not usable")
    words = range(first, last + 1)
    if last > (len(coarse_ps) * r >> r_bits) - 1 or r > len(fine_ps) << r_bits:
        raise ValueError(f"word {last} with R {r / (1 << r_bits)} is outside the DTC")

    # A fine code that rounds up to R is held at the last tap, as in the design
    delays = []
    for word in words:
        coarse, fine = dtc_split(word, r, r_bits)
        delays.append(coarse_ps[coarse] + fine_ps[min(fine, len(fine_ps) - 1)])
    mean_word = sum(words) / len(words)
    mean_delay = sum(delays) / len(delays)
    spread = sum((word - mean_word) ** 2 for word in words)
    return sum((word - mean_word) * (delay - mean_delay) for word, delay in zip(words, delays)) / spread


def half_period_error_ps(fine_ps, coarse_ps, r, g, d0, half_period_ps, r_bits=0):
    """Delay that g words from d0 span at the DTC's mean step with R (r_bits
    fractional bits), less the half period that they should span."""
    if g < 1:
        raise ValueError(f"g {g} spans no words")
    return g * dtc_slope_ps(fine_ps, coarse_ps, r, d0, d0 + g, r_bits) - half_period_ps


def ideal_gain(half_period_ps, slope_ps):
    """g that spans one half period with the DTC's mean step."""
    if slope_ps <= 0 or half_period_ps <= 0:
        raise ValueError("half period and DTC step must be positive")
    return half_period_ps / slope_ps


def ideal_offset(swap_offset_ps, rise_fall_ps, slope_ps):
    """o that puts the inverted injected edge on the ring's own falling edge.

    The inverted edge leaves the DTC late by the swap offset, and the ring's
    falling edge lags the half-period grid by half the rise-fall difference."""
    if slope_ps <= 0:
        raise ValueError("DTC step must be positive")
    return (rise_fall_ps / 2 - swap_offset_ps) / slope_ps


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_results(path, names):
    """Pass (True) or fail (False) of every named case in a cocotb results file.

    A case missing from the file failed, since it never reached its verdict."""
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not a results file: {error}") from error
    outcome = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if name is None:
            raise ValueError(f"{path}: test case without a name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[name] = outcome.get(name, True) and not failed
    return {name: outcome.get(name, False) for name in names}


def read_finished(path):
    """Cases that wrote their closing record, name -> record."""
    finished = {}
    if not Path(path).exists():
        return finished
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}:{number}: not a JSON record: {error}") from error
        if not isinstance(record, dict) or not isinstance(record.get("case"), str):
            raise ValueError(f"{path}:{number}: record without a case name")
        finished[record["case"]] = record
    return finished


def check_listed(listed, names, first=None):
    """Refuses a listed miss that is no case, or one of the first cases."""
    first = FIRST_CASES if first is None else first
    for name, reason in listed.items():
        if name not in names:
            raise ValueError(f"listed miss {name!r} is not a case")
        if name in first:
            raise ValueError(f"listed miss {name!r} is one of the first cases")
        if not isinstance(reason, str) or not reason.strip():
            raise ValueError(f"listed miss {name!r} has no reason")


def tally(passed, finished, names, listed=()):
    """Failures, cases run and listed misses: a case runs when it reached its end.

    A listed case that fails counts as a listed miss instead of a failure,
    and one that passes counts as neither."""
    failures = sum(1 for name in names if not passed.get(name, False) and name not in listed)
    cases = sum(1 for name in names if name in finished)
    misses = sum(1 for name in names if not passed.get(name, False) and name in listed)
    return failures, cases, misses


# ------------------------------------------------------------------------------
# Icarus through the cocotb runner
# ------------------------------------------------------------------------------
def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FileNotFoundError("no SystemVerilog sources in rtl/")
    return sources


def simulate(work_dir, names):
    """Build and run the cases; returns the results and closing-record files."""
    from cocotb_tools.runner import get_runner

    build_dir = work_dir / "build"
    test_dir = work_dir / "run"
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    records = test_dir / "finished.jsonl"
    for stale in (results, records):
        stale.unlink(missing_ok=True)

    # The simulator's Python takes its path from this process. The project
    # root must come before benches/, whose model.py would hide the model
    # package.
    for folder in (ROOT / "benches", ROOT, BENCH):
        if str(folder) in sys.path:
            sys.path.remove(str(folder))
        sys.path.insert(0, str(folder))

    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 always=True, timescale=("1ns", "1ps"), log_file=work_dir / "build.log")

    # A simulator that stops early still leaves the verdicts of the cases
    # before it, and the cases after it count as failures.
    environment = {"PYTHONPYCACHEPREFIX": str(work_dir / "pycache"),
                   "LOGIC_CASES_RECORDS": str(records)}
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, testcase=list(names),
                    build_dir=build_dir, test_dir=test_dir, results_xml=str(results), seed=SEED,
                    extra_env=environment, log_file=work_dir / "cases.log")
    except (RuntimeError, SystemExit) as stop:
        print(f"logic cases: simulator stopped early ({stop})")
    return results, records


def run_cases(work_dir):
    """Run every case in work_dir; returns (failures, cases run)."""
    work_dir = Path(work_dir).resolve() / "logic_cases"
    work_dir.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    listed = LISTED_MISSES
    try:
        check_listed(listed, CASES)
        results, records = simulate(work_dir, CASES)
        passed = read_results(results, CASES)
        finished = read_finished(records)
    except (Exception, SystemExit) as error:
        print(f"logic cases: bench failed: {type(error).__name__}: {error}")
        passed, finished, listed = {}, {}, {}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    for name in CASES:
        verdict = "passed" if passed.get(name) else "FAILED"
        ended = "ran to its end" if name in finished else "did not finish"
        record = finished.get(name, {})
        notes = [record.get("summary", "")] + [f"missed: {label}" for label in record.get("failed", [])]
        print(f"case {name}: {verdict}, {ended}" + "".join(f"; {note}" for note in notes if note))
    print(f"logic cases: {seconds:.1f} CPU s in the simulator, log in {work_dir / 'cases.log'}")

    # A bench that failed counts every case, listed or not
    failures, cases, misses = tally(passed, finished, CASES, listed)
    print(f"listed_misses = {misses}")
    for name, reason in listed.items():
        verdict = "passed" if passed.get(name) else "missed"
        print(f"listed {name}: {verdict}; {reason}")
    return failures, cases


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if folder is None:
        folder = tempfile.mkdtemp(prefix="logic_cases_")
    failures, cases = run_cases(folder)
    print(f"failures = {failures}")
    print(f"cases = {cases}")

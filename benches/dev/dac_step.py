#!/usr/bin/env python3
# ==============================================================================
# dac_step.py   ring frequency after a DAC step from settled levels
# ==============================================================================
"""Fill in and run dac_step.sp at one corner from benches/start_levels/CORNER.ic
and print the ring's frequency period by period after the step.

    python3 benches/dev/dac_step.py --corner tt
"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import start_levels  # noqa: E402
from squedge import levels as measure_levels  # noqa: E402
from squedge import measure  # noqa: E402

T_REF = start_levels.T_REF
UPDATE = 12.5e-9
BUDGET_LSB = 0.5
BUDGET_PERIODS = 2
TAIL_FLOOR_LSB = 0.05
# The final frequency is the mean over the last 800 ns, which averages the
# free-running divider's beat against the windows.
FINAL_WINDOWS = 32
# Ring frequency against vreg in %/%. 1.8 was measured at ss, and ff takes
# the figure of tt.
SUPPLY_GAIN = {"tt": 1.2, "ss": 1.8, "ff": 1.2}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(start_levels.CORNERS), required=True)
    parser.add_argument("--step", type=int, default=8, help="DAC step in LSB")
    parser.add_argument("--before", type=int, default=2, help="periods before the step")
    parser.add_argument("--after", type=int, default=78, help="periods after the step")
    parser.add_argument("--tag", default="")
    parser.add_argument("--from-wave", action="store_true", help="measure the last run's waveforms again")
    args = parser.parse_args()

    corner = args.corner
    code = start_levels.OPERATING[corner]["dac"]
    folder = start_levels.BUILD / "dac_step" / (corner + (f"_{args.tag}" if args.tag else ""))
    ic_text, _ = start_levels.read_level_file(start_levels.LEVELS / f"{corner}.ic")
    periods = args.before + args.after
    tstop = periods * T_REF
    step_at = (args.before - 1) * T_REF + UPDATE
    if not args.from_wave:
        marks = start_levels.common_marks(corner, folder, "none", ic_text)
        marks.update({"STEP_AT": f"{step_at:.5e}", "STEP_CODE": code + args.step, "TSTOP": f"{tstop:.5e}",
                      "LAST_FROM": f"{tstop - T_REF:.5e}", "TRACE": "dac_step.txt"})
        start_levels.run(folder, "dac_step", start_levels.fill(HERE / "dac_step.sp", marks))

    # Each window runs from one update time to the next, so the step opens
    # window before - 1 and the DTC's and pulser's disturbance after every
    # reference edge lies inside a window rather than at its ends.
    waves = measure.read_wrdata(folder / "dac_step.txt", ["out", "vreg", "zc", "pg", "vbn"])
    time, out = waves["out"]
    windows = periods - 1
    vreg_means = measure_levels.window_means(*waves["vreg"], T_REF, start=UPDATE)[:windows]
    edges = measure.crossings(time, out, float(np.mean(vreg_means)) / 2, "rise")
    frequencies = measure_levels.period_frequencies(edges, T_REF, windows, start=UPDATE)
    step_window = args.before - 1
    result = measure_levels.step_response(frequencies, step_window, args.step, tail=FINAL_WINDOWS)
    errors = result["errors_lsb"]
    print(f"code = {code} to {code + args.step}")
    print(f"vreg_first_mv = {vreg_means[0] * 1e3:.3f}")
    print(f"vreg_last_mv = {vreg_means[-1] * 1e3:.3f}")
    print(f"lsb_khz = {result['lsb_hz'] / 1e3:.2f}")
    print(f"final_mhz = {result['final'] / 1e6:.4f}")
    print("window  from_step_ns  f_mhz      error_lsb  vreg_mv")
    for k, (frequency, error, vreg) in enumerate(zip(frequencies, errors, vreg_means)):
        print(f"{k:6d}  {(k - step_window) * T_REF * 1e9:12.0f}  {frequency / 1e6:9.4f}  {error:9.3f}  "
              f"{vreg * 1e3:8.3f}")

    # The budget reads the window that starts two reference periods after
    # the step; the one before it is printed beside it.
    judged = step_window + BUDGET_PERIODS
    print(f"error_from_1_period_lsb = {errors[judged - 1]:.3f}")
    print(f"error_from_{BUDGET_PERIODS}_periods_lsb = {errors[judged]:.3f}")
    late = np.flatnonzero(np.abs(errors) > BUDGET_LSB)
    print(f"periods_to_half_lsb = {(late[-1] + 1 - step_window) if late.size else 0}")
    tail = np.arange(judged, windows - 4)
    tail = tail[np.abs(errors[tail]) > TAIL_FLOOR_LSB]
    if tail.size >= 3:
        try:
            amplitude, tau = measure_levels.exponential_tail(tail * T_REF, errors[tail])
            print(f"tail_amplitude_lsb = {amplitude:.3f} at window {tail[0]}")
            print(f"tail_tau_ns = {tau * 1e9:.1f}")
        except ValueError as error:
            print(f"note: no exponential tail fitted ({error})")
    else:
        print("note: fewer than three windows after the budget lie above 0.05 LSB, so no tail is fitted")
    verdict = abs(errors[judged]) <= BUDGET_LSB
    print(f"budget_met = {int(verdict)}")
    regulator_share(folder, corner, waves, result, step_window, judged)


def regulator_share(folder, corner, waves, result, step_window, judged):
    """vreg against the check run of start_levels.py, the same deck and
    levels without the step, so that the start levels' own drift and the
    free-running divider's beat drop out; in LSB through the supply gain."""
    check = start_levels.BUILD / "start_levels" / corner / "check.txt"
    if not check.exists():
        print(f"note: no check run in {check.parent}, so the regulator's share is not given")
        return
    reference = measure.read_wrdata(check, start_levels.TRACED)["vreg"]
    before = measure_levels.window_means(*reference, T_REF, start=UPDATE)
    after = measure_levels.window_means(*waves["vreg"], T_REF, start=UPDATE)[:before.size]
    difference = after - before
    lsb_per_volt = SUPPLY_GAIN[corner] / np.mean(after) * result["final"] / result["lsb_hz"]
    share = difference * lsb_per_volt
    # the start levels' own drift, read from the run without the step
    drift = (before - before[-1]) * lsb_per_volt
    response = result["errors_lsb"][:before.size] - drift
    print("window  vreg_change_mv  share_lsb  start_drift_lsb  error_less_drift_lsb")
    for k in range(step_window, before.size):
        print(f"{k:6d}  {difference[k] * 1e3:14.3f}  {share[k]:9.3f}  {drift[k]:15.3f}  {response[k]:20.3f}")
    print(f"regulator_share_from_{BUDGET_PERIODS}_periods_lsb = {share[judged]:.3f}")
    print(f"error_less_drift_from_{BUDGET_PERIODS}_periods_lsb = {response[judged]:.3f}")
    windows = np.arange(step_window, before.size)
    try:
        amplitude, tau = measure_levels.fit_decay(windows * T_REF, response[windows])
        print(f"response_tail_lsb = {amplitude:.3f} at the step")
        print(f"response_tau_ns = {tau * 1e9:.1f}")
    except ValueError as error:
        print(f"note: no decay fitted to the response ({error})")
    offset = float(np.mean(share[-4:]))
    # the run of windows from the dip on that stays above the floor
    tail = []
    for k in range(step_window + 1, before.size - 4):
        if abs(share[k] - offset) <= TAIL_FLOOR_LSB / 2:
            break
        tail.append(k)
    tail = np.array(tail, dtype=int)
    if tail.size >= 3:
        try:
            amplitude, tau = measure_levels.exponential_tail(tail * T_REF, share[tail] - offset)
            print(f"regulator_tail_lsb = {amplitude:.3f} at window {tail[0]}, settling to {offset:.3f}")
            print(f"regulator_tail_tau_ns = {tau * 1e9:.1f}")
        except ValueError as error:
            print(f"note: no exponential fitted to the regulator's share ({error})")
    else:
        print("note: the regulator's share has no run of windows above the floor to fit")


if __name__ == "__main__":
    main()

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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(start_levels.CORNERS), required=True)
    parser.add_argument("--step", type=int, default=8, help="DAC step in LSB")
    parser.add_argument("--before", type=int, default=2, help="periods before the step")
    parser.add_argument("--after", type=int, default=80, help="periods after the step")
    parser.add_argument("--tag", default="")
    args = parser.parse_args()

    corner = args.corner
    code = start_levels.OPERATING[corner]["dac"]
    folder = start_levels.BUILD / "dac_step" / (corner + (f"_{args.tag}" if args.tag else ""))
    ic_text, known = start_levels.read_level_file(start_levels.LEVELS / f"{corner}.ic")
    periods = args.before + args.after
    tstop = periods * T_REF
    step_at = (args.before - 1) * T_REF + UPDATE
    marks = start_levels.common_marks(corner, folder, "none", ic_text)
    marks.update({"STEP_AT": f"{step_at:.5e}", "STEP_CODE": code + args.step, "TSTOP": f"{tstop:.5e}",
                  "LAST_FROM": f"{tstop - T_REF:.5e}", "TRACE": "dac_step.txt"})
    start_levels.run(folder, "dac_step", start_levels.fill(HERE / "dac_step.sp", marks))

    waves = measure.read_wrdata(folder / "dac_step.txt", ["out", "vreg", "zc", "pg", "vbn"])
    time, out = waves["out"]
    vreg_means = measure_levels.window_means(*waves["vreg"], T_REF)
    edges = measure.crossings(time, out, float(np.mean(vreg_means)) / 2, "rise")
    frequencies = measure_levels.period_frequencies(edges, T_REF, periods)
    # The step comes 12.5 ns into period before - 1, so that period is mixed
    # and the first whole period at the new code is period before.
    result = measure_levels.step_response(frequencies, args.before - 1, args.step)
    errors = result["errors_lsb"]
    print(f"code = {code} to {code + args.step}")
    print(f"vreg_first_mv = {vreg_means[0] * 1e3:.3f}")
    print(f"vreg_last_mv = {vreg_means[-1] * 1e3:.3f}")
    print(f"lsb_khz = {result['lsb_hz'] / 1e3:.2f}")
    print(f"final_mhz = {result['final'] / 1e6:.4f}")
    print("period  f_mhz      error_lsb  vreg_mv")
    for k, (frequency, error, vreg) in enumerate(zip(frequencies, errors, vreg_means)):
        print(f"{k:6d}  {frequency / 1e6:9.4f}  {error:9.3f}  {vreg * 1e3:8.3f}")

    # The budget reads the period centred two reference periods after the
    # update.
    judged = args.before - 1 + BUDGET_PERIODS
    print(f"error_at_{BUDGET_PERIODS}_periods_lsb = {errors[judged]:.3f}")
    late = np.flatnonzero(np.abs(errors) > BUDGET_LSB)
    within = (late[-1] + 1 - (args.before - 1)) if late.size else 0
    print(f"periods_to_half_lsb = {within}")
    tail = np.arange(judged, periods - 4)
    tail = tail[np.abs(errors[tail]) > TAIL_FLOOR_LSB]
    if tail.size >= 3:
        try:
            amplitude, tau = measure_levels.exponential_tail(tail * T_REF, errors[tail])
            print(f"tail_amplitude_lsb = {amplitude:.3f} at period {tail[0]}")
            print(f"tail_tau_ns = {tau * 1e9:.1f}")
        except ValueError as error:
            print(f"note: no exponential tail fitted ({error})")
    else:
        print("note: fewer than three periods after the budget lie above 0.05 LSB, so no tail is fitted")
    verdict = abs(errors[judged]) <= BUDGET_LSB
    print(f"budget_met = {int(verdict)}")


if __name__ == "__main__":
    main()

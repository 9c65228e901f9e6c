#!/usr/bin/env python3
# ==============================================================================
# injection_trace.py   Periods after each injection from loop waveforms
# ==============================================================================
"""Print the output's and ring_p's periods after every injection of a loop run.

Usage: python3 scripts/injection_trace.py FOLDER [--periods N] [--tail M]

FOLDER holds the loop bench's loop.sp and loop.txt. Each row gives the
reference cycle, the swap bit and vreg at the injection, the mean of the last
M periods and every period less that mean, in ps.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from squedge.measure import crossings, period_deviations, periods_after, read_wrdata  # noqa: E402

T_REF = 25e-9
SWING = 0.1


def wrdata_names(deck):
    lines = deck.read_text().splitlines()
    found = [line for line in lines if line.startswith("wrdata ")]
    if len(found) != 1:
        raise ValueError(f"{deck}: expected one wrdata line, found {len(found)}")
    return found[0].split()[2:]


def trace(folder, count, tail):
    folder = Path(folder)
    names = wrdata_names(folder / "loop.sp")
    needed = ["v(out)", "v(x1.vreg)", "v(x1.ring_p)", "v(x1.sel)", "v(l_swap)", "v(l_locked)"]
    missing = [name for name in needed if name not in names]
    if missing:
        raise ValueError(f"{folder}: wrdata line lacks {', '.join(missing)}")
    waves = read_wrdata(folder / "loop.txt", names)
    t, vreg = waves["v(x1.vreg)"]
    half = float(np.median(vreg)) / 2
    logic_high = float(waves["v(l_swap)"][1].max())

    # injections and edges
    injections = crossings(t, waves["v(x1.sel)"][1], half, "rise", hysteresis=SWING)
    out = crossings(t, waves["v(out)"][1], half, "rise", hysteresis=SWING)
    ring = crossings(t, waves["v(x1.ring_p)"][1], half, "rise", hysteresis=SWING)

    # A row needs count periods on both nodes before the next injection,
    # which the last, cut short by the end of the run, may lack.
    rows = []
    short = []
    for index, mark in enumerate(injections):
        stop = injections[index + 1] if index + 1 < injections.size else t[-1]
        try:
            out_periods = periods_after(out[out < stop], [mark], count)[0]
            ring_periods = periods_after(ring[ring < stop], [mark], count)[0]
        except ValueError:
            short.append(mark)
            continue
        level = lambda name: float(np.interp(mark, t, waves[name][1]))  # noqa: E731
        rows.append({
            "cycle": int(mark // T_REF),
            "swap": int(level("v(l_swap)") > logic_high / 2) if logic_high > 0 else 0,
            "locked": int(level("v(l_locked)") > logic_high / 2) if logic_high > 0 else 0,
            "vreg_mv": level("v(x1.vreg)") * 1e3,
            "out": out_periods,
            "ring": ring_periods,
        })
    if len(short) > 1 or (short and short[0] != injections[-1]):
        raise ValueError(f"{folder}: injections at " + ", ".join(f"{mark * 1e9:.1f}" for mark in short)
                         + f" ns have fewer than {count} periods")
    if not rows:
        raise ValueError(f"{folder}: no injection has {count} periods after it")

    for node in ("out", "ring"):
        table = np.array([row[node] for row in rows])
        deviations = period_deviations(table, tail)
        for row, line, period in zip(rows, deviations, table):
            row[node + "_tail"] = period[-tail:].mean()
            row[node + "_dev"] = line
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--periods", type=int, default=9)
    parser.add_argument("--tail", type=int, default=3)
    args = parser.parse_args()
    try:
        rows = trace(args.folder, args.periods, args.tail)
    except (OSError, ValueError) as error:
        sys.exit(f"injection_trace: {error}")

    for node in ("out", "ring"):
        print(f"{node}: cycle swap locked vreg_mv tail_ps deviations_ps")
        for row in rows:
            deviations = " ".join(f"{value * 1e12:6.1f}" for value in row[node + "_dev"])
            print(f"{row['cycle']:4d} {row['swap']} {row['locked']} {row['vreg_mv']:6.1f} "
                  f"{row[node + '_tail'] * 1e12:7.1f}  {deviations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# inject_periods.py   Runs inject_periods.sp and prints period deviations
# ==============================================================================
"""Ring and output periods after each injection, against the free-running ring.

Usage: python3 benches/dev/inject_periods.py CORNER PROBE [--swap 1] [--code N]
       [--cells DIR] [--tag NAME] [--reuse]

The deck runs in build/inject_periods/CORNER_pPROBE_sSWAP with the kit's
.spiceinit. DIR replaces the cells folder, to try a changed cell without
editing the drawn one. PROBE 0 runs the cells as drawn; the others are
listed in the deck.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from squedge import kit  # noqa: E402
from squedge.measure import crossings, periods_after, read_wrdata  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
NAMES = ["v(ring_p)", "v(ring_n)", "v(inj_p)", "v(inj_n)", "v(sel)", "v(sel_n)", "v(vbn)",
         "v(out)", "v(tap_p)", "v(ref_clk)", "v(xfine.x_p)", "v(xfine.x_n)", "v(xring.t1)",
         "v(xtdc.clk_n)", "v(xtdc.ck_b)", "v(xtdc.hold_p)", "v(xtdc.hold_n)", "v(xtdc.dum_p)",
         "v(xtdc.dum_n)", "v(xfine.dum_p)", "i(vreg)"]
CORNERS = ("tt", "ss", "ff")
PERIODS = 9
FREE_FROM = 180e-9
READ = 2
OUT_GUARD = 1e-9
CAPTURE_SPREAD = 5e-12
SWING = 0.1


def build(corner, probe, swap, code, cells, folder):
    text = DECK.read_text()
    lines = {
        ".lib tdc_corner.lib tt": f".lib {DECK.parent / 'tdc_corner.lib'} {corner}",
        ".param probe=0 swp=0 code_set=-1": f".param probe={probe} swp={swap} code_set={code}",
    }
    for old, new in lines.items():
        if old not in text:
            raise ValueError(f"{DECK.name}: line '{old}' not found")
        text = text.replace(old, new)
    text = text.replace("../../cells/", f"{Path(cells).resolve()}/")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shutil.copy(kit.KitPath("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")


def run(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "log.txt", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed, see {folder / 'log.txt'}")


def analyse(folder):
    waves = read_wrdata(folder / "inject_periods.txt", NAMES)
    t, ring_p = waves["v(ring_p)"]
    difference = ring_p - waves["v(ring_n)"][1]
    half = float(np.max(ring_p)) / 2

    injections = crossings(t, waves["v(sel)"][1], half, "rise", hysteresis=SWING)
    ring = crossings(t, difference, 0.0, "rise", hysteresis=SWING)
    out = crossings(t, waves["v(out)"][1], half, "rise", hysteresis=SWING)
    if injections.size < 3:
        raise ValueError(f"{folder}: only {injections.size} injections")
    free = np.diff(ring[ring > FREE_FROM])
    if free.size < 4:
        raise ValueError(f"{folder}: fewer than four free-running periods")
    free_period = float(np.mean(free))

    # The ring is captured when its first edge after each read injection
    # comes at the same time after sel. The output's rows start 1 ns after
    # sel, past any edge launched before the injection.
    if injections.size < READ + 1:
        raise ValueError(f"{folder}: {injections.size} injections, fewer than {READ + 1}")
    marks = injections[-READ:]
    lags = np.array([ring[ring > mark][0] - mark for mark in marks])
    if np.ptp(lags) > CAPTURE_SPREAD:
        raise ValueError(f"{folder}: ring not captured, first edges "
                         + " ".join(f"{lag * 1e12:.0f}" for lag in lags) + " ps after sel")
    rows = {
        "ring": periods_after(ring, marks, PERIODS) - free_period,
        "out": periods_after(out, marks + OUT_GUARD, PERIODS) - free_period,
    }
    return free_period, marks, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("probe", type=int)
    parser.add_argument("--swap", type=int, choices=(0, 1), default=0)
    parser.add_argument("--code", type=int, default=-1, help="dac code instead of the corner's")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--tag", default="")
    parser.add_argument("--reuse", action="store_true", help="analyse an earlier run")
    args = parser.parse_args()

    name = f"{args.corner}_p{args.probe}_s{args.swap}"
    if args.code >= 0:
        name += f"_c{args.code}"
    if args.tag:
        name += f"_{args.tag}"
    folder = ROOT / "build" / "inject_periods" / name
    try:
        if not args.reuse:
            build(args.corner, args.probe, args.swap, args.code, args.cells, folder)
            run(folder)
        free_period, marks, rows = analyse(folder)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"inject_periods: {error}")

    print(f"{name}: free-running period {free_period * 1e12:.1f} ps")
    for node, table in rows.items():
        for mark, line in zip(marks, table):
            deviations = " ".join(f"{value * 1e12:6.1f}" for value in line)
            print(f"{node:4s} {mark * 1e9:6.1f} ns  {deviations}")
        worst = np.max(np.abs(table[:, 1:]))
        print(f"{node}_worst_after_first_ps = {worst * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

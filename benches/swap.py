#!/usr/bin/env python3
# ==============================================================================
# swap.py   swap misalignment of one mismatch sample
# ==============================================================================
import os
import resource
import sys

# This file's folder goes last, so that the package model is found before
# this script.
BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path[:] = [ROOT] + [p for p in sys.path if os.path.abspath(p or ".") != BENCHES] + [BENCHES]

from model import figures, params  # noqa: E402
import blocks  # noqa: E402

# The sample's ring runs free in the logic's reset band, which holds 450 MHz
# at tt, at two codes around it; the model's calibration needs no other band.
BAND = 8
CODES = (256, 448)
KICKS = 8


def main():
    session = blocks.Session("swap")
    try:
        data, printed = blocks.collect(session, full=False, kicks=KICKS, band=BAND, codes=CODES)
        path = session.path("params.json")
        corner = params.from_dict(data)
        params.save(corner, path)
    except (blocks.BenchError, ValueError) as error:
        sys.exit(f"swap: {error}")
    for name, value in printed.items():
        print(f"blocks_{name} = {value:.6g}")
    print(f"note: parameters written to {path}")

    try:
        misalignment = figures.misalignment_ps(corner)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"swap: the model's calibration run failed: {error}")
    print("note: misalignment from the loop model fed by this sample's DTC, tdc and ring benches")
    print(f"misalignment_ps = {misalignment:.4g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_min = {session.cpu_minutes + (own.ru_utime + own.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()

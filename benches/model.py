#!/usr/bin/env python3
# ==============================================================================
# model.py   block measurements into the loop model, one corner
# ==============================================================================
import json
import os
import resource
import subprocess
import sys

# This file's folder goes last, so that the package model is found before
# this script.
BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path[:] = [ROOT] + [p for p in sys.path if os.path.abspath(p or ".") != BENCHES] + [BENCHES]

from model import params  # noqa: E402
import blocks  # noqa: E402


def main():
    session = blocks.Session("model")
    try:
        data, printed = blocks.collect(session, full=True)
        path = session.path("params.json")
        params.save(params.from_dict(data), path)
    except (blocks.BenchError, ValueError) as error:
        sys.exit(f"model: {error}")
    for name, value in printed.items():
        print(f"blocks_{name} = {value:.6g}")
    print(f"note: parameters written to {path}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_blocks_min = {session.cpu_minutes + (own.ru_utime + own.ru_stime) / 60:.2f}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([sys.executable, "-m", "model", path], cwd=ROOT,
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        sys.exit(f"model: the loop model failed on {path}")
    model_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"cpu_model_min = {model_minutes:.2f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_min = {session.cpu_minutes + model_minutes + (own.ru_utime + own.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()

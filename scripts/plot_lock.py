#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py   Lock transient plot from a loop bench trace
# ==============================================================================
"""Plot DAC code, corrected TDC sign and lock flag per reference cycle.

Usage: python3 scripts/plot_lock.py IN.csv OUT.png --title TEXT
"""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("cycle", "dac", "corrected_sign", "locked", "swap", "time_error_ps")
PANELS = (("dac", "DAC code"), ("corrected_sign", "corrected sign"), ("locked", "locked"))


def read_trace(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: missing columns {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no cycles")
    try:
        return {name: [float(row[name]) for row in rows] for name in COLUMNS}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: non-numeric entry ({error})") from error


def plot(trace, out_path, title):
    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(6.0, 4.5), dpi=100)
    for axis, (column, label) in zip(axes, PANELS):
        axis.step(trace["cycle"], trace[column], where="post", linewidth=1.0)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)

    # swap bit under the lock flag
    axes[-1].step(trace["cycle"], [0.5 * bit for bit in trace["swap"]], where="post",
                  linewidth=0.8, color="tab:gray", label="swap / 2")
    axes[-1].legend(fontsize=7, loc="upper left")
    axes[-1].set_xlabel("reference cycle", fontsize=8)
    axes[0].set_title(title, fontsize=9)

    figure.tight_layout()
    figure.savefig(out_path, format="png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a lock transient.")
    parser.add_argument("trace", help="CSV written by the loop bench")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--title", default="lock transient")
    arguments = parser.parse_args(argv)
    try:
        trace = read_trace(arguments.trace)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_lock: {error}")
    plot(trace, arguments.image, arguments.title)


if __name__ == "__main__":
    main()

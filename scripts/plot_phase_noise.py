#!/usr/bin/env python3
# ==============================================================================
# plot_phase_noise.py   output phase noise by source from a parameter file
# ==============================================================================
"""Usage: python3 scripts/plot_phase_noise.py PARAMS.json OUT.png [--fcw 11.25]"""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import figures, noise, params  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("out")
    parser.add_argument("--fcw", type=float, default=11.25)
    args = parser.parse_args()

    corner = params.load(args.params)
    f0 = args.fcw * corner.f_ref_hz
    f = np.logspace(3, np.log10(corner.f_ref_hz / 2), 400)
    _, _, gain = figures.tracking(corner, args.fcw)
    sources = noise.output_sources(corner, f, f0, figures.sensitivity(corner, gain))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, points in corner.ring.phase_noise_dbc_hz.items():
        free = noise.dbc_hz(points, f) + 20 * np.log10(f0 / corner.ring.noise_carrier_hz)
        axes.semilogx(f, free, ":", label=f"free ring, {name}")
    for name, level in sources.items():
        axes.semilogx(f, 10 * np.log10(level), label=name)
    axes.semilogx(f, 10 * np.log10(sum(sources.values())), "k", linewidth=2, label="random total")
    axes.axvspan(10e3, 20e6, color="0.93")

    origin = (f"measured ({corner.source})" if corner.measured
              else "test example, not a measurement")
    axes.set_title(f"Estimated output phase noise at {corner.corner}, {f0 / 1e6:.0f} MHz: {origin}",
                   fontsize=9)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

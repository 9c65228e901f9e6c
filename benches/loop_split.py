#!/usr/bin/env python3
# ==============================================================================
# loop_split.py   behavioural settling run of the split loop bench
# ==============================================================================
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEHAVIOURAL = os.path.join(ROOT, "benches", "behavioural.spice")

# Corners at which the fractional lock from the presets runs on fitted
# behavioural blocks, with ten or so transistor periods from the settled code
# beside it, and the reason for each. Every corner runs the settling run,
# because it gives the integer run its code. LOOP_FULL=1 in the environment
# (make loop-full) runs the whole transistor lock at any corner instead.
SPLIT = {
    "tt": "the fractional run from the presets through both lock stages needs up to 100 periods, "
          "29.4 CPU minutes in the sign-off run of 5fcf4d5, and in a run of 990eaec on a host "
          "whose detection deck ran three times slower it had not ended after 64, against 30 a run",
    "ss": "the lock flag with the product's windows of 32 cycles and 8 sign changes cannot rise "
          "before update 35, and with 8 periods held the fractional run from the presets needs "
          "about 52 periods at 0.66 CPU minutes each",
    "ff": "a whole-loop cycle costs about 1.5 times the CPU of tt, so the fractional run from the "
          "presets, about 52 periods, needs about 57 CPU minutes",
}


def split_reason(corner):
    """Why the corner's fractional lock runs split, or None for the whole
    transistor run."""
    if os.environ.get("LOOP_FULL") == "1":
        return None
    return SPLIT.get(corner)


# behavioural ring calibration: codes on a DAC of 0.2 uA a code
CALIBRATION_CODES = [200, 325, 450]
CALIBRATION_GAIN = 0.2


def parameters(vreg_ratio, starve, dtc):
    """.param lines for behavioural.spice.

    starve is (a0, a1, a2) in uA, dtc is (fine step, coarse step, delay at
    code 0) in seconds."""
    fine, coarse, delay0 = dtc
    values = {"beh_vreg_ratio": vreg_ratio, "beh_a0": starve[0], "beh_a1": starve[1],
              "beh_a2": starve[2], "beh_coarse_delay0": max(delay0 * 1e9 - 0.05, 0.05),
              "beh_coarse_step": coarse * 1e9, "beh_fine_step": fine * 1e9}
    lines = [f".param {name}={value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + f"\n.include {BEHAVIOURAL}\n"


def fit_starve(codes, freqs, currents, beh_freqs):
    """Starve current polynomial (uA) that puts the behavioural ring on the
    transistor ring's tuning points.

    The behavioural frequency is taken as linear in the starve current, and
    the transistor frequency as quadratic in the code. Returns the three
    coefficients and the behavioural ring's worst departure from its own line
    in percent."""
    slope, offset = np.polyfit(currents, beh_freqs, 1)
    line = slope * np.asarray(currents) + offset
    departure = float(np.max(np.abs(line / np.asarray(beh_freqs) - 1)) * 100)
    if slope <= 0:
        raise ValueError(f"behavioural ring does not speed up with current: {beh_freqs}")
    c2, c1, c0 = np.polyfit(codes, freqs, 2)
    return ((c0 - offset) / slope, c1 / slope, c2 / slope), departure


def kit_gates_to_behavioural(deck):
    """The deck's kit buffers and gates replaced by their stand-ins, so the
    settling run holds no transistor."""
    lines = []
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in ("sg13g2_buf_1", "sg13g2_buf_2"):
            line = " ".join(fields[:-1] + ["beh_buf"])
        elif fields and fields[0].lower().startswith("x") and fields[-1] == "sg13g2_or2_1":
            line = " ".join(fields[:-1] + ["beh_or2"])
        lines.append(line)
    return "\n".join(lines) + "\n"

#!/usr/bin/env python3
# ==============================================================================
# supply_post.py   supply-induced jitter from the supply bench waveforms
# ==============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from squedge.measure import crossings, read_wrdata  # noqa: E402

WAVES = "supply_waves.txt"
TIMES = "supply_times.txt"
VECTORS = ["v(tap_p)", "v(tap_n)", "v(vdd)", "v(vreg)", "v(vdtc)",
           "v(ref_in)", "v(dtc_p)", "v(dtc_n)"]
GRID = 20e-12
LEAST_EDGES = 8
LEAST_DELAYS = 6


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not a number") from error
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{what} must be positive and finite")
    return number


def _times(values, what, least):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not numeric") from error
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{what} needs at least {least} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds NaN or inf")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{what} does not increase")
    return array


# ------------------------------------------------------------------------------
# Ring: time error accumulated over a window
# ------------------------------------------------------------------------------
def window_errors(edges, window, drift=False):
    """Time error accumulated over window from each edge, against the mean period.

    The mean period is the slope of a line fitted to the edge times against
    their count; with drift, a parabola is fitted instead, so that a period
    that moves linearly over the record is the reference. The deviation from
    the fit is interpolated at the end of each window, so a window need not
    hold a whole number of periods. A positive error is a late edge, that is
    a slow ring. Returns the window starts, their errors and the mean period.
    """
    edges = _times(edges, "edges", LEAST_EDGES)
    window = _positive(window, "window")
    count = np.arange(edges.size)
    fit = np.polyfit(count, edges - edges[0], 2 if drift else 1)
    deviation = edges - edges[0] - np.polyval(fit, count)
    starts = edges[edges + window <= edges[-1]]
    if starts.size < 2:
        raise ValueError("the edges span less than two windows' starts")
    ends = np.interp(starts + window, edges, deviation)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return starts, ends - deviation[:starts.size], period


def jitter_pp(edges, window, drift=False):
    """Peak-to-peak of the time error accumulated over window."""
    _, errors, _ = window_errors(edges, window, drift)
    return float(errors.max() - errors.min())


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------
def _fit_tone(t, v, frequency):
    phase = 2 * math.pi * frequency * t
    design = np.column_stack((np.ones_like(t), t - t[0], np.cos(phase), np.sin(phase)))
    coefficients, _, rank, _ = np.linalg.lstsq(design, v, rcond=None)
    if rank < 4:
        raise ValueError("the samples do not resolve the tone from offset and slope")
    return coefficients


def tone_pp(t, v, frequency, start, stop):
    """Peak-to-peak of the component of v at frequency, over whole periods from start.

    The waveform is resampled on a uniform grid, because the simulator's time
    points crowd at the ring's edges, and an offset and a slope are fitted
    with the tone so that a slow drift does not leak into it. Returns the
    peak-to-peak and the drift of the fitted line over the span.
    """
    t = _times(t, "time", 2)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise ValueError("values do not match the time points")
    frequency = _positive(frequency, "frequency")
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise ValueError("the span holds no whole period of the tone")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1]:
        raise ValueError("the span lies outside the waveform")
    grid = start + np.arange(int(round((stop - start) / GRID))) * GRID
    coefficients = _fit_tone(grid, np.interp(grid, t, v), frequency)
    return (2 * math.hypot(coefficients[2], coefficients[3]),
            coefficients[1] * (stop - start))


def delays(starts, ends, longest):
    """Delay from each start edge to the first end edge after it."""
    starts = _times(starts, "start edges", 1)
    ends = _times(ends, "end edges", 1)
    longest = _positive(longest, "longest delay")
    index = np.searchsorted(ends, starts, side="right")
    if np.any(index >= ends.size):
        raise ValueError("a start edge has no end edge after it")
    result = ends[index] - starts
    if np.any(result > longest):
        raise ValueError(f"a delay exceeds {longest:.3g} s")
    return result


def sampled_tone_pp(times, values, frequency):
    """Peak-to-peak of the tone at frequency in values sampled at times.

    Offset and slope are fitted with the tone, so the result is the swing
    that the worst phase of the tone gives, whichever phases were sampled.
    """
    times = _times(times, "sample times", LEAST_DELAYS)
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape or not np.all(np.isfinite(values)):
        raise ValueError("samples do not match their times")
    coefficients = _fit_tone(times, values, _positive(frequency, "frequency"))
    return 2 * math.hypot(coefficients[2], coefficients[3])


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------
def read_times(path):
    try:
        fields = Path(path).read_text().split()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error
    if len(fields) != 4:
        raise ValueError(f"{path}: expected start, stop, ripple frequency and window")
    start, stop, ripple, window = (_positive(field, f"{path} field") for field in fields)
    if stop <= start:
        raise ValueError(f"{path}: the measurement stops before it starts")
    return start, stop, ripple, window


def figures(waves, start, stop, ripple, window):
    t, tap_p = waves["v(tap_p)"]
    _, tap_n = waves["v(tap_n)"]
    edges = crossings(t, tap_p - tap_n, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    # The run starts a little off its periodic steady state, and the ring's
    # period still creeps as the slow nodes settle. That drift is taken out
    # with a parabola, and the figure against the plain mean period is
    # printed beside it.
    _, errors, period = window_errors(edges, window, drift=True)
    result = {"jitter_pp_ps": (errors.max() - errors.min()) * 1e12,
              "jitter_mean_period_pp_ps": jitter_pp(edges, window) * 1e12,
              "ring_mhz": 1e-6 / period,
              "windows": errors.size}

    supply = {}
    for name in ("vdd", "vreg", "vdtc"):
        time, value = waves[f"v({name})"]
        supply[name] = tone_pp(time, value, ripple, start, stop)
    vdd_pp = supply["vdd"][0]
    result["vdd_ripple_mvpp"] = vdd_pp * 1e3
    for name in ("vreg", "vdtc"):
        pp, drift = supply[name]
        if pp <= 0:
            raise ValueError(f"no ripple found on {name}")
        result[f"{name}_ripple_mvpp"] = pp * 1e3
        result[f"{name}_rejection_db"] = 20 * math.log10(vdd_pp / pp)
        result[f"{name}_drift_mv"] = drift * 1e3

    t, ref_in = waves["v(ref_in)"]
    _, dtc_p = waves["v(dtc_p)"]
    _, dtc_n = waves["v(dtc_n)"]
    level = (ref_in.min() + ref_in.max()) / 2
    references = crossings(t, ref_in, level, "rise")
    references = references[(references >= start) & (references + window <= stop)]
    injected = crossings(t, dtc_p - dtc_n, 0.0, "rise")
    delay = delays(references, injected, window / 2)
    result["dtc_delay_ns"] = float(delay.mean()) * 1e9
    result["dtc_jitter_pp_ps"] = sampled_tone_pp(references, delay, ripple) * 1e12
    result["dtc_delay_pp_ps"] = float(delay.max() - delay.min()) * 1e12
    result["dtc_edges"] = delay.size
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        start, stop, ripple, window = read_times(folder / TIMES)
        waves = read_wrdata(folder / WAVES, VECTORS)
        result = figures(waves, start, stop, ripple, window)
    except ValueError as error:
        sys.exit(f"supply_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

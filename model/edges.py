# ==============================================================================
# edges.py   jitter, spur and misalignment of edge trains
# ==============================================================================
import math

import numpy as np

EDGE_SLACK = 0.25


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not numeric") from error
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{what} must be a non-empty list of finite numbers")
    return array


def _edges(values, least=8):
    edges = _finite(values, "edges")
    intervals = np.diff(edges)
    if edges.size < least or np.any(intervals <= 0):
        raise ValueError(f"edges must be {least} or more increasing times")
    if np.any(np.abs(intervals / np.median(intervals) - 1) > EDGE_SLACK):
        raise ValueError("edge train has a missing or extra edge")
    return edges


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------
def time_error(edges):
    """(time error of each edge, period) against the least-squares grid."""
    edges = _edges(edges)
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges - edges[0], 1)
    return edges - edges[0] - (intercept + slope * index), slope


def rms_jitter_s(edges):
    error, _ = time_error(edges)
    return float(np.sqrt(np.mean(error ** 2)))


def integrated_jitter_s(edges, f_low, f_high):
    """rms time error of the edges from f_low to f_high (Hann-windowed periodogram)."""
    f_low, f_high = _finite([f_low, f_high], "band")
    if not 0 < f_low < f_high:
        raise ValueError("band must be 0 < f_low < f_high")
    error, period = time_error(edges)
    window = np.hanning(error.size)
    power = 2 * np.abs(np.fft.rfft(error * window)) ** 2 / (error.size * np.sum(window ** 2))
    f = np.fft.rfftfreq(error.size, period)
    if f[1] > f_low or f[-1] < f_high:
        raise ValueError("record too short or edge rate too low for the band")
    return float(np.sqrt(np.sum(power[(f >= f_low) & (f <= f_high)])))


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------
def spur_dbc(edges, f_spur):
    """20 log10(pi A / Tv), A the amplitude of the time error at f_spur.

    The grid and the tone are fitted together, because a grid fitted alone
    takes up part of a slow tone.
    """
    edges = _edges(edges)
    (f_spur,) = _finite([f_spur], "f_spur")
    elapsed = edges - edges[0]
    index = np.arange(edges.size) - (edges.size - 1) / 2
    phase = 2 * np.pi * f_spur * elapsed
    basis = np.column_stack((np.ones(edges.size), index, np.cos(phase), np.sin(phase)))
    coefficients = np.linalg.lstsq(basis, elapsed, rcond=None)[0]
    period = coefficients[1]
    if not 0 < f_spur < 0.5 / period:
        raise ValueError("f_spur must lie between 0 and half the edge rate")
    amplitude = math.hypot(coefficients[2], coefficients[3])
    return 20 * math.log10(math.pi * amplitude / period) if amplitude else -math.inf


def worst_spur_dbc(edges, frequencies):
    """(worst spur in dBc, its frequency) over the given frequencies."""
    levels = [spur_dbc(edges, f) for f in _finite(frequencies, "frequencies")]
    worst = int(np.argmax(levels))
    return levels[worst], float(frequencies[worst])


def fractional_frequencies(fcw, f_ref, f_out, harmonics=6):
    """|m frac(fcw) f_ref + n f_ref| below f_out / 2 and off the reference harmonics."""
    offset = (fcw - math.floor(fcw)) * f_ref
    reach = int(f_out / f_ref) + harmonics
    found = {round(abs(m * offset + n * f_ref), 3)
             for m in range(1, harmonics + 1) for n in range(-reach, reach + 1)}
    return np.array(sorted(f for f in found
                           if 0 < f < f_out / 2 and abs(f / f_ref - round(f / f_ref)) > 1e-9))


# ------------------------------------------------------------------------------
# Swap misalignment
# ------------------------------------------------------------------------------
def injection_errors_s(edges, marks):
    """Time error of the first edge at or after each mark (an injection)."""
    error, _ = time_error(edges)
    edges, marks = np.asarray(edges, dtype=float), _finite(marks, "marks")
    index = np.searchsorted(edges, marks, side="left")
    if np.any(np.diff(marks) <= 0) or marks[0] < edges[0] or index[-1] >= edges.size:
        raise ValueError("marks must increase and lie within the edges")
    return error[index]


def misalignment_s(errors, swaps, window=256):
    """Largest |mean error of swapped cycles - mean of unswapped| over windows.

    errors and swaps are per injection after calibration has settled; a
    partial window at the end is dropped.
    """
    errors, swaps = _finite(errors, "errors"), _finite(swaps, "swaps")
    if swaps.shape != errors.shape or not np.all((swaps == 0) | (swaps == 1)):
        raise ValueError("swaps must be 0 or 1, one for each error")
    if errors.size < window:
        raise ValueError("fewer cycles than one window")
    worst = 0.0
    for start in range(0, errors.size - window + 1, window):
        error, swap = errors[start:start + window], swaps[start:start + window] == 1
        if swap.all() or not swap.any():
            raise ValueError("a window holds only one polarity")
        worst = max(worst, abs(error[swap].mean() - error[~swap].mean()))
    return worst

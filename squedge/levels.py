# ==============================================================================
# levels.py   Settling of slow nodes and start levels
# ==============================================================================
"""Window means, settling times, run logs and .ic lines of the level decks."""

import math
import re

import numpy as np

from squedge.measure import _number, _series, _times


# ------------------------------------------------------------------------------
# Windows and settling
# ------------------------------------------------------------------------------
def window_means(t, v, period, start=0.0):
    """Time-weighted means of v over whole windows [start + k*period,
    start + (k+1)*period) inside the record."""
    t, v = _series(t, v)
    period = _number(period, "period")
    start = _number(start, "start")
    if period <= 0:
        raise ValueError("period must be positive")
    count = int(math.floor((t[-1] - start) / period * (1 + 1e-9)))
    if start < t[0] or count < 1:
        raise ValueError("the record holds no whole window")
    means = []
    for k in range(count):
        low, high = start + k * period, start + (k + 1) * period
        inside = (t > low) & (t < high)
        times = np.concatenate(([low], t[inside], [high]))
        values = np.concatenate(([np.interp(low, t, v)], v[inside], [np.interp(high, t, v)]))
        means.append(np.trapezoid(values, times) / period)
    return np.array(means)


def settled_from(means, tolerance):
    """Index of the first window from which every later mean lies within
    tolerance of the last one."""
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or means.size < 2 or not np.all(np.isfinite(means)):
        raise ValueError("means need at least two finite values")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    outside = np.flatnonzero(np.abs(means - means[-1]) > tolerance)
    return int(outside[-1] + 1) if outside.size else 0


def first_steady(means, step, least=1):
    """First window k >= least whose mean moved less than step from window
    k - 1, or None."""
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or not np.all(np.isfinite(means)):
        raise ValueError("means must be finite")
    if step <= 0 or least < 1:
        raise ValueError("step must be positive and least at least 1")
    for k in range(least, means.size):
        if abs(means[k] - means[k - 1]) < step:
            return k
    return None


def trace_summary(t, v, period, tolerances=(1e-3, 1e-4)):
    """Start, dip, end and settling of one node over windows of period."""
    means = window_means(t, v, period)
    dip = int(np.argmin(means))
    summary = {"first": float(means[0]), "dip": float(means[dip]), "dip_window": dip,
               "end": float(means[-1]), "windows": int(means.size)}
    for tolerance in tolerances:
        summary[tolerance] = settled_from(means, tolerance) * period
    return summary


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
_PERIOD = re.compile(r"^period\s+(\S+)\s+vreg\s+(\S+)\s*$")
_LEVEL = re.compile(r"^level\s+(\S+)\s+(\S+)\s*$")
_RUN = re.compile(r"^periods_run\s+(\S+)\s*$")


def parse_run(text):
    """Period means of vreg, levels and the period count from a level deck's
    log. A missing, repeated or unread line fails; so does a mean that ngspice
    left unmeasured (-1)."""
    periods, levels, run = [], {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("period "):
            found = _PERIOD.match(line)
            if not found:
                raise ValueError(f"unread period line: {line!r}")
            index, mean = _count(found.group(1), line), _number(found.group(2), line)
            if index != len(periods) + 1:
                raise ValueError(f"period {index} out of order")
            if mean < 0:
                raise ValueError(f"period {index}: vreg was not measured")
            periods.append(mean)
        elif line.startswith("level "):
            found = _LEVEL.match(line)
            if not found:
                raise ValueError(f"unread level line: {line!r}")
            node, value = found.group(1), _number(found.group(2), line)
            if node in levels:
                raise ValueError(f"level {node} is given twice")
            if value < 0:
                raise ValueError(f"level {node} was not measured")
            levels[node] = value
        elif line.startswith("periods_run"):
            found = _RUN.match(line)
            if not found or run is not None:
                raise ValueError(f"unread or repeated periods_run line: {line!r}")
            run = _count(found.group(1), line)
    if not periods:
        raise ValueError("the log holds no period means")
    if run != len(periods):
        raise ValueError(f"periods_run is {run}, but {len(periods)} period means were printed")
    return {"periods": np.array(periods), "levels": levels}


def _count(text, line):
    value = _number(text, line)
    if value != round(value) or value < 1:
        raise ValueError(f"not a period count in {line!r}")
    return int(round(value))


def ic_lines(levels, nodes, instance="x1"):
    """One .ic line a node, in the given order; every node must have a level."""
    lines = []
    for node in nodes:
        if node not in levels:
            raise ValueError(f"no level for {node}")
        lines.append(f".ic v({instance}.{node})={levels[node]:.7g}")
    return lines


# ------------------------------------------------------------------------------
# Frequency period by period
# ------------------------------------------------------------------------------
def period_frequencies(edges, period, count, start=0.0):
    """Mean frequency over each of count windows [start + k*period,
    start + (k+1)*period): the cycles between the window's ends, with the
    cycle count interpolated between the rising edges on either side. A
    disturbance that repeats every period cancels, as long as the window
    ends lie where the ring runs steadily."""
    edges = _times(edges, "edges", least=2)
    period, start = _number(period, "period"), _number(start, "start")
    if period <= 0 or count < 1:
        raise ValueError("period must be positive and count at least 1")
    ends = start + period * np.arange(int(count) + 1)
    if ends[0] < edges[0] or ends[-1] > edges[-1]:
        raise ValueError("the edges do not span every window")
    cycles = np.interp(ends, edges, np.arange(edges.size))
    return np.diff(cycles) / period


# ------------------------------------------------------------------------------
# DAC step response
# ------------------------------------------------------------------------------
def step_response(frequencies, step_window, code_step, tail=4):
    """Errors in LSB of each window's frequency from the final one after a
    DAC step of code_step LSB in window step_window.

    The final frequency is the mean of the last tail windows and the LSB the
    final change over code_step; windows before the step give the start."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive and finite")
    if not 1 <= step_window < frequencies.size - tail - 2 or tail < 1 or code_step == 0:
        raise ValueError("the step needs a window before it, three after it and the tail")
    start = float(np.mean(frequencies[:step_window]))
    final = float(np.mean(frequencies[-tail:]))
    lsb = (final - start) / code_step
    if lsb <= 0:
        raise ValueError(f"the frequency moved {final - start:.4g} Hz for a step of {code_step} LSB")
    return {"start": start, "final": final, "lsb_hz": lsb, "errors_lsb": (frequencies - final) / lsb}


def exponential_tail(times, errors):
    """Amplitude at times[0] and time constant of errors = A*exp(-(t - t0)/tau),
    fitted on the log of the magnitudes; errors must keep one sign."""
    times, errors = _times(times, "times", least=3), np.asarray(errors, dtype=float)
    if errors.shape != times.shape or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite and match the times")
    if not (np.all(errors > 0) or np.all(errors < 0)):
        raise ValueError("the errors change sign, so no single exponential fits")
    slope, intercept = np.polyfit(times - times[0], np.log(np.abs(errors)), 1)
    if slope >= 0:
        raise ValueError("the errors do not decay")
    return float(np.sign(errors[0]) * np.exp(intercept)), float(-1 / slope)


def fit_decay(times, values):
    """Least-squares A*exp(-(t - t0)/tau) through scattered values that may
    change sign; returns A at times[0] and tau."""
    from scipy.optimize import curve_fit

    times, values = _times(times, "times", least=4), np.asarray(values, dtype=float)
    if values.shape != times.shape or not np.all(np.isfinite(values)):
        raise ValueError("values must be finite and match the times")
    span = times[-1] - times[0]
    start = (values[0], span / 3)
    try:
        (amplitude, tau), _ = curve_fit(lambda t, a, b: a * np.exp(-t / b), times - times[0], values,
                                        p0=start, bounds=([-np.inf, span / 100], [np.inf, 10 * span]))
    except RuntimeError as error:
        raise ValueError(f"no decay fits ({error})") from error
    return float(amplitude), float(tau)

# ==============================================================================
# measure.py   Measurements on closed-loop waveforms and logs
# ==============================================================================
"""Edge, count, spur and power measurements for the loop bench."""

import io
import math
import operator
from fractions import Fraction
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")
EDGE_SLACK = 0.25


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _vector(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{what} is not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds NaN or inf")
    return array


def _times(values, what, least=0):
    array = _vector(values, what)
    if array.size < least:
        raise ValueError(f"{what} needs at least {least} points")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{what} does not increase")
    return array


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite")
    return number


def _series(t, v):
    t = _times(t, "time", least=2)
    v = _vector(v, "value")
    if v.shape != t.shape:
        raise ValueError("time and value differ in length")
    return t, v


def _levels(values, what, bits=False):
    array = _vector(values, what)
    if np.any(array != np.round(array)) or np.any(array < 0):
        raise ValueError(f"{what} holds values that are not counts")
    if bits and np.any(array > 1):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return array.astype(int)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: (t, v)}.

    The file holds either a time column before every vector or, with
    wr_singlescale set, one time column for all of them; the column count
    decides which. wr_vecnames must be unset. Set numdgt to 12 in the deck,
    because the default 8 digits round steps near breakpoints to equal times.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError("names must be distinct and not empty")

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2, comments=None)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds NaN or inf")
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")

    columns = data.shape[1]
    if columns == 2 * len(names):
        pairs = [(2 * index, 2 * index + 1) for index in range(len(names))]
    elif columns == len(names) + 1:
        pairs = [(0, index + 1) for index in range(len(names))]
    else:
        raise ValueError(f"{path}: {columns} columns do not fit {len(names)} vectors")

    waves = {}
    for name, (time_column, value_column) in zip(names, pairs):
        t = data[:, time_column].copy()
        if np.any(np.diff(t) <= 0):
            raise ValueError(f"{path}: time of {name} does not increase")
        waves[name] = (t, data[:, value_column].copy())
    return waves


# ------------------------------------------------------------------------------
# Edges and counts
# ------------------------------------------------------------------------------
def _thin(times, spacing):
    if spacing <= 0 or times.size == 0:
        return times
    kept = [times[0]]
    for time in times[1:]:
        if time - kept[-1] >= spacing:
            kept.append(time)
    return np.array(kept)


def crossings(t, v, level, edge="rise", hysteresis=0.0, min_spacing=0.0):
    """Times at which v crosses level, linearly interpolated, in ascending order.

    With hysteresis, an edge counts once v has passed from one side of the band
    level +- hysteresis/2 to the other, and its time is that of the last
    crossing of level on the way. An edge closer than min_spacing to the
    previous kept edge of the same direction is dropped.
    """
    t, v = _series(t, v)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}")
    level = _number(level, "level")
    hysteresis = _number(hysteresis, "hysteresis")
    min_spacing = _number(min_spacing, "min_spacing")
    if hysteresis < 0 or min_spacing < 0:
        raise ValueError("hysteresis and min_spacing must not be negative")

    above = v >= level
    if hysteresis > 0:
        zone = np.where(v >= level + hysteresis / 2, 1,
                        np.where(v <= level - hysteresis / 2, -1, 0))
    else:
        zone = np.where(above, 1, -1)

    # sample indices at which the signal reaches the far side of the band
    settled = np.flatnonzero(zone)
    states = zone[settled]
    turns = np.flatnonzero(states[1:] != states[:-1]) + 1
    arrivals = settled[turns]
    rising = states[turns] == 1

    # last crossing of level before each arrival
    flips = np.flatnonzero(above[1:] != above[:-1])
    before = flips[np.searchsorted(flips, arrivals, side="left") - 1]
    times = t[before] + (level - v[before]) * (
        (t[before + 1] - t[before]) / (v[before + 1] - v[before]))

    rises = _thin(times[rising], min_spacing)
    falls = _thin(times[~rising], min_spacing)
    if edge == "rise":
        return rises
    if edge == "fall":
        return falls
    return np.sort(np.concatenate((rises, falls)))


def edges_per_interval(edge_times, marks, offset=0.0):
    """Number of edges in each interval (marks[i] + offset, marks[i+1] + offset]."""
    edges = _times(edge_times, "edge_times")
    marks = _times(marks, "marks", least=2)
    offset = _number(offset, "offset")
    bounds = np.searchsorted(edges, marks + offset, side="right")
    return np.diff(bounds)


# ------------------------------------------------------------------------------
# Requantizer and lock judgement
# ------------------------------------------------------------------------------
def quiet_offset(edge_times, marks, period):
    """Offset after each mark that lies farthest from every edge.

    The edges of both polarities of a ring output sit half a period apart,
    so their phases after the marks are taken modulo half a period and the
    offset is the middle of the widest gap between them, in [0, period/2).
    Counting from there keeps every edge clear of the interval bounds.
    """
    edges = _times(edge_times, "edge_times", least=2)
    marks = _times(marks, "marks", least=1)
    half = _number(period, "period") / 2
    if half <= 0:
        raise ValueError("period must be positive")
    phases = []
    for mark in marks:
        near = edges[np.abs(edges - mark) < 2 * half]
        phases.extend((near - mark) % half)
    if len(phases) < 2:
        raise ValueError("fewer than two edges near the marks")
    phases = np.sort(np.array(phases))
    gaps = np.diff(np.concatenate((phases, [phases[0] + half])))
    widest = int(np.argmax(gaps))
    return float((phases[widest] + gaps[widest] / 2) % half)


def ratios(fcw, cycles, start=0):
    """Expected half-period counts of the first-order requantizer.

    fcw is taken exactly as a Fraction, so pass the logic's word as
    Fraction(word, 2**16) or a decimal string; a float counts at its binary
    value. Returns (H, s, u, M): H, s and u for k = start .. start + cycles,
    and M for the cycles intervals ending at k = start + 1 .. start + cycles.
    """
    try:
        word = Fraction(fcw)
        cycles = operator.index(cycles)
        start = operator.index(start)
    except (TypeError, ValueError, OverflowError) as error:
        raise ValueError("fcw must be a finite number and cycles an integer") from error
    if word <= 0 or cycles < 1:
        raise ValueError("fcw must be positive and cycles at least 1")

    step = 2 * word
    indices = range(start, start + cycles + 1)
    half = [math.ceil(k * step) for k in indices]
    swap = [count % 2 for count in half]
    residue = [float(count - k * step) for count, k in zip(half, indices)]
    ratio = [(half[k] - half[k - 1] + swap[k - 1] - swap[k]) // 2
             for k in range(1, len(half))]
    return np.array(half), np.array(swap), np.array(residue), np.array(ratio)


def judge_lock(locked_flag, counts, expected, swaps, hold_from, need_swap=True):
    """Judge a closed-loop run as locked (1) or not (0), with the reasons for a 0.

    locked_flag  logic lock flag, one 0/1 value a reference cycle
    counts       ring rising edges counted between consecutive injections
    expected     requantizer ratio M for each of those intervals
    swaps        swap bit s, one 0/1 value a reference cycle, aligned with locked_flag
    hold_from    index of the first interval whose count must equal expected
    need_swap    require a change of s while locked (False for integer mode)
    """
    locked = _levels(locked_flag, "locked_flag", bits=True)
    swaps = _levels(swaps, "swaps", bits=True)
    counts = _levels(counts, "counts")
    expected = _levels(expected, "expected")
    hold_from = operator.index(hold_from)
    if locked.size != swaps.size:
        raise ValueError("locked_flag and swaps differ in length")
    if counts.size != expected.size:
        raise ValueError("counts and expected differ in length")
    if hold_from < 0:
        raise ValueError("hold_from must not be negative")

    reasons = []

    # lock flag
    rise = None
    if not locked.any():
        reasons.append("lock flag never rose")
    elif not locked[-1]:
        fall = int(np.flatnonzero(locked)[-1]) + 1
        reasons.append(f"lock flag fell at cycle {fall} and stayed low")
    elif locked.all():
        reasons.append("lock flag high from the first cycle, so no rise was seen")
    else:
        rise = int(np.flatnonzero(locked == 0)[-1]) + 1

    # edge counts
    if hold_from >= counts.size:
        reasons.append(f"no interval to check from {hold_from} on")
    for index in np.flatnonzero(counts[hold_from:] != expected[hold_from:]) + hold_from:
        reasons.append(f"interval {index}: {counts[index]} edges, "
                       f"expected {expected[index]}")

    # swaps while locked
    if need_swap and rise is not None and np.all(swaps[rise:] == swaps[rise]):
        reasons.append(f"swap stayed {swaps[rise]} while locked")

    return (0 if reasons else 1), reasons


def grid_jumps(edge_times, injections, guard):
    """Jump of an edge train's grid at each injection, in seconds.

    Lines are fitted to the edges of the interval before and of the interval
    after each injection, leaving out those within guard of an injection.
    The jump is the after-line less the before-line at the first edge after
    the injection, wrapped into half a period either way, so it is positive
    when the injection moves the grid later. Returns one value for each
    injection that has an interval with at least three edges on both sides.
    """
    edges = _times(edge_times, "edge_times", least=6)
    marks = _times(injections, "injections", least=3)
    guard = _number(guard, "guard")
    if guard < 0:
        raise ValueError("guard must not be negative")

    def fit(start, stop):
        inside = edges[(edges > start + guard) & (edges < stop - guard)]
        if inside.size < 3:
            raise ValueError(f"fewer than three edges between {start:.4g} s and {stop:.4g} s")
        intervals = np.diff(inside)
        typical = np.median(intervals)
        if np.any(np.abs(intervals / typical - 1) > EDGE_SLACK):
            raise ValueError(f"missing or extra edge between {start:.4g} s and {stop:.4g} s")
        slope, offset = np.polyfit(np.arange(inside.size), inside, 1)
        return inside, slope, offset

    jumps = []
    for index in range(1, marks.size - 1):
        before, period, offset = fit(marks[index - 1], marks[index])
        after, _, offset_after = fit(marks[index], marks[index + 1])
        steps = np.round((after[0] - offset) / period)
        jump = offset_after - (offset + steps * period)
        jumps.append((jump + period / 2) % period - period / 2)
    return np.array(jumps)


def edge_advances(rising, falling, references, polarities, window):
    """Advance of a ring node's own edge on each reference edge, in seconds.

    For each reference time the node's crossing of the given polarity (0 for
    a rising edge, 1 for a falling one) nearest to it is taken, and the advance
    is the reference time less that crossing, positive when the node's edge
    comes early. A reference with no edge of its polarity within window
    either way is an error.
    """
    rising = _times(rising, "rising")
    falling = _times(falling, "falling")
    marks = _vector(references, "references")
    polarities = _levels(polarities, "polarities", bits=True)
    window = _number(window, "window")
    if window <= 0:
        raise ValueError("window must be positive")
    if marks.size == 0:
        raise ValueError("no reference edges")
    if marks.size != polarities.size:
        raise ValueError("references and polarities differ in length")

    advances = []
    for mark, polarity in zip(marks, polarities):
        edges = falling if polarity else rising
        if edges.size == 0:
            raise ValueError(f"no {'falling' if polarity else 'rising'} edge at all")
        nearest = edges[np.argmin(np.abs(edges - mark))]
        if abs(nearest - mark) > window:
            raise ValueError(f"no edge of polarity {int(polarity)} within {window:.3g} s of {mark:.6g} s")
        advances.append(mark - nearest)
    return np.array(advances)


def sign_order(errors, signs, guard=0.0):
    """Check that a detector's sign rises with the time error it reads.

    errors are time errors of the ring's own edge against the injected one,
    positive when the ring edge comes early, and signs the detector's 0/1
    decisions for the same injections (1 for early). The detector may
    balance at any offset, so the check looks for the threshold b that
    leaves the fewest decisions on the wrong side, counting only errors more
    than guard past b. With both decisions present it returns
    (ok, b, wrong); with one decision only b is NaN, and ok says whether that
    decision has the sign of the mean error.
    """
    errors = _vector(errors, "errors")
    signs = _levels(signs, "signs", bits=True)
    guard = _number(guard, "guard")
    if errors.size == 0:
        raise ValueError("no decisions to check")
    if errors.size != signs.size:
        raise ValueError("errors and signs differ in length")
    if guard < 0:
        raise ValueError("guard must not be negative")

    if np.all(signs == signs[0]):
        mean = float(np.mean(errors))
        return bool((mean > 0) == bool(signs[0]) and mean != 0), math.nan, 0

    levels = np.sort(errors)
    candidates = np.concatenate(([levels[0] - 1], (levels[1:] + levels[:-1]) / 2, [levels[-1] + 1]))
    best, wrong = None, None
    for threshold in candidates:
        count = int(np.sum((signs == 1) & (errors < threshold - guard))
                    + np.sum((signs == 0) & (errors > threshold + guard)))
        if wrong is None or count < wrong:
            best, wrong = float(threshold), count
    early = errors[signs == 1]
    late = errors[signs == 0]
    if wrong == 0 and late.max() < early.min():
        best = float((late.max() + early.min()) / 2)
    return wrong == 0, best, wrong


def settled_tail(codes, signs, changes, span):
    """Whether a code has settled over the updates given: its corrected sign
    changed at least changes times and the codes lie within span of each
    other. Returns (ok, sign changes, code span)."""
    codes = _levels(codes, "codes")
    signs = _levels(signs, "signs", bits=True)
    changes = operator.index(changes)
    span = operator.index(span)
    if codes.size != signs.size:
        raise ValueError("codes and signs differ in length")
    if codes.size < 2:
        raise ValueError("a tail needs at least two updates")
    if changes < 1 or span < 0:
        raise ValueError("changes must be at least 1 and span not negative")
    seen = int(np.count_nonzero(signs[1:] != signs[:-1]))
    width = int(codes.max() - codes.min())
    return seen >= changes and width <= span, seen, width


def code_correction(codes, signs, start, rise, tail, changes, span):
    """Whether a code started below its settled value rises back and settles.

    codes holds the code after each update from the first decision on,
    signs the corrected sign of each of those updates, and start the code
    before them. The first decisions read the phase that the first
    injections leave, so the code may first move either way; what shows the
    correction is where it ends. The mean of the last tail codes must lie at
    least rise above start, and over those updates the sign must change at
    least changes times with the codes within span, because a code still
    climbing also ends above its start. Returns (ok, risen, reasons)."""
    codes = _levels(codes, "codes")
    signs = _levels(signs, "signs", bits=True)
    start = operator.index(start)
    rise = operator.index(rise)
    tail = operator.index(tail)
    if rise < 1 or tail < 2:
        raise ValueError("rise must be at least 1 and tail at least 2")
    if codes.size != signs.size:
        raise ValueError("codes and signs differ in length")
    if codes.size < tail:
        raise ValueError(f"{codes.size} codes, fewer than the tail of {tail}")
    risen = float(np.mean(codes[-tail:]) - start)
    settled, seen, width = settled_tail(codes[-tail:], signs[-tail:], changes, span)
    reasons = []
    if risen < rise:
        reasons.append(f"the last {tail} codes lie {risen:.1f} LSB above the start, less than {rise}")
    if seen < changes:
        reasons.append(f"the sign changed {seen} times over the last {tail} updates, fewer than {changes}")
    if width > span:
        reasons.append(f"the last {tail} codes span {width} LSB, more than {span}")
    return not reasons, risen, reasons


def withheld(checks):
    """Reasons to withhold a run's figures.

    checks maps each condition that the figures need to its outcome: true
    where it held, false where it failed and None where it was not
    checked, which withholds as well. Returns the conditions that did not
    hold, in order; the figures stand only when the list is empty."""
    if not checks:
        raise ValueError("no condition to check")
    reasons = []
    for name, outcome in checks.items():
        if outcome is None:
            reasons.append(f"{name} was not checked")
            continue
        if isinstance(outcome, (bool, np.bool_)):
            held = bool(outcome)
        elif isinstance(outcome, (int, np.integer)) and outcome in (0, 1):
            held = bool(outcome)
        else:
            raise ValueError(f"outcome {outcome!r} of {name} is neither true nor false")
        if not held:
            reasons.append(f"{name} failed")
    return reasons


def start_drift(t, v, period, limit):
    """Whether a run started from settled levels: the mean of v over its
    last period lies within limit of that over its first (a move of limit
    or more fails). Returns (ok, first, last)."""
    t, v = _series(t, v)
    period = _number(period, "period")
    limit = _number(limit, "limit")
    if period <= 0 or limit <= 0:
        raise ValueError("period and limit must be positive")
    if t[-1] - t[0] < 2 * period:
        raise ValueError("the run is shorter than two periods")
    first_window = t <= t[0] + period
    last_window = t >= t[-1] - period
    if np.count_nonzero(first_window) < 2 or np.count_nonzero(last_window) < 2:
        raise ValueError("fewer than two points in the first or the last period")
    first = float(np.mean(v[first_window]))
    last = float(np.mean(v[last_window]))
    return abs(last - first) < limit, first, last


def step_mismatch_pct(measured, modelled, settle=8):
    """Largest difference of two responses to the same step, in percent of
    the measured step.

    Both are per-cycle time errors from the step on. Each is taken about its
    own settled value, the mean of its last settle cycles, so a static offset
    of either does not count.
    """
    measured = _vector(measured, "measured")
    modelled = _vector(modelled, "modelled")
    settle = operator.index(settle)
    if measured.size != modelled.size:
        raise ValueError("measured and modelled differ in length")
    if settle < 1 or measured.size < settle + 2:
        raise ValueError(f"the responses need at least {settle + 2} cycles")
    measured = measured - np.mean(measured[-settle:])
    modelled = modelled - np.mean(modelled[-settle:])
    if measured[0] == 0:
        raise ValueError("the measured response has no step")
    return float(np.max(np.abs(measured - modelled)) / abs(measured[0]) * 100)


def trim_step_mismatch_pct(measured, modelled, before, step):
    """Largest difference of two responses to a step of the detection point,
    in percent of the step.

    measured and modelled are per-cycle detector time errors over the same
    cycles, of which the first before cycles precede the step. Each response
    is taken about the mean of its own cycles before the step, so the
    dither of either about its balance point does not count, and the rest
    are compared cycle by cycle. step is the move of the detection point in
    seconds, of either sign.
    """
    measured = _vector(measured, "measured")
    modelled = _vector(modelled, "modelled")
    before = operator.index(before)
    step = _number(step, "step")
    if measured.size != modelled.size:
        raise ValueError("measured and modelled differ in length")
    if before < 1 or measured.size < before + 2:
        raise ValueError(f"{measured.size} cycles, too few for {before} before the step and two after it")
    if step == 0:
        raise ValueError("the step is zero")
    measured = measured[before:] - np.mean(measured[:before])
    modelled = modelled[before:] - np.mean(modelled[:before])
    return float(np.max(np.abs(measured - modelled)) / abs(step) * 100)


# ------------------------------------------------------------------------------
# Detection offset and trim
# ------------------------------------------------------------------------------
def last_in_windows(edge_times, starts, stops):
    """Last edge inside each window (starts[i], stops[i]), in seconds.

    The injected edge at inj_p is the last crossing while sel is high, since
    the ring's own edge may pass the multiplexer just before sel rises. A
    window without an edge is an error.
    """
    edges = _times(edge_times, "edge_times")
    starts = _vector(starts, "starts")
    stops = _vector(stops, "stops")
    if starts.size == 0 or starts.size != stops.size:
        raise ValueError("starts and stops must be equal in length and not empty")
    if np.any(stops <= starts):
        raise ValueError("a window ends before it starts")
    found = []
    for start, stop in zip(starts, stops):
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size == 0:
            raise ValueError(f"no edge between {start:.6g} s and {stop:.6g} s")
        found.append(inside[-1])
    return np.array(found)


def follow_delays(sources, follows, limit):
    """Delay from each source edge to the first following edge within limit,
    in seconds; a source edge that none follows within limit gives none."""
    sources = _times(sources, "sources")
    follows = _times(follows, "follows")
    limit = _number(limit, "limit")
    if limit <= 0:
        raise ValueError("limit must be positive")
    delays = []
    for edge in sources:
        after = follows[follows > edge]
        if after.size and after[0] - edge <= limit:
            delays.append(after[0] - edge)
    return np.array(delays)


def trim_threshold(trims, decisions):
    """Trim code at which a detector's decision changes, from a search.

    trims are the codes tried and decisions the detector's 0/1 reads at each,
    1 where the ring reads early, which a later clock (a larger code) gives.
    Returns (threshold, half_width): the middle of the highest code that read
    0 and the lowest that read 1, and half their distance. A search that
    never read both, or read 1 below a 0, is an error.
    """
    trims = _levels(trims, "trims")
    decisions = _levels(decisions, "decisions", bits=True)
    if trims.size == 0 or trims.size != decisions.size:
        raise ValueError("trims and decisions must be equal in length and not empty")
    late = trims[decisions == 0]
    early = trims[decisions == 1]
    if late.size == 0:
        raise ValueError("every trim read the ring early, so the change lies below the codes tried")
    if early.size == 0:
        raise ValueError("every trim read the ring late, so the change lies above the codes tried")
    if late.max() >= early.min():
        raise ValueError(f"code {early.min()} read early below code {late.max()}, which read late")
    return (late.max() + early.min()) / 2, (early.min() - late.max()) / 2


def line_step(codes, values):
    """Least-squares step of values a code, and the largest departure of a
    value from that line, both in the units of values."""
    codes = _vector(codes, "codes")
    values = _vector(values, "values")
    if codes.size != values.size:
        raise ValueError("codes and values differ in length")
    if np.unique(codes).size < 2:
        raise ValueError("needs two or more distinct codes")
    step, offset = np.polyfit(codes, values, 1)
    return float(step), float(np.max(np.abs(values - (offset + step * codes))))


def settled_code(codes, tail, span):
    """Mean of the last tail codes, rounded, which must lie within span of
    each other."""
    codes = _levels(codes, "codes")
    tail = operator.index(tail)
    span = operator.index(span)
    if tail < 1 or codes.size < tail:
        raise ValueError(f"{codes.size} codes, fewer than the tail of {tail}")
    last = codes[-tail:]
    if last.max() - last.min() > span:
        raise ValueError(f"the last {tail} codes span {last.max() - last.min()}, more than {span}")
    return int(np.floor(np.mean(last) + 0.5))


# ------------------------------------------------------------------------------
# Periods after injection
# ------------------------------------------------------------------------------
def periods_after(edge_times, injections, count):
    """The first count periods of an edge train after each injection, in seconds.

    Row i starts at the first edge after injections[i]. Its periods must end
    before the next injection, and those of the last injection before the
    last edge of the train.
    """
    edges = _times(edge_times, "edge_times", least=2)
    marks = _times(injections, "injections")
    count = operator.index(count)
    if count < 1:
        raise ValueError("count must be at least 1")

    rows = []
    for index, mark in enumerate(marks):
        stop = marks[index + 1] if index + 1 < marks.size else math.inf
        inside = edges[(edges > mark) & (edges < stop)]
        if inside.size < count + 1:
            raise ValueError(f"fewer than {count + 1} edges after the injection at {mark:.6g} s")
        rows.append(np.diff(inside[:count + 1]))
    return np.array(rows)


def period_deviations(periods, tail):
    """Each period less the mean of the last tail periods of its own row.

    Taking each row about its own end leaves out a drift that is slow against
    one reference period, so what remains is the transient of that injection.
    """
    try:
        rows = np.asarray(periods, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("periods is not numeric") from error
    tail = operator.index(tail)
    if rows.ndim != 2 or not np.all(np.isfinite(rows)):
        raise ValueError("periods must be a finite table, one row an injection")
    if tail < 1 or rows.shape[1] < tail + 1:
        raise ValueError(f"rows need more than {tail} periods")
    if np.any(rows <= 0):
        raise ValueError("periods must be positive")
    return rows - rows[:, -tail:].mean(axis=1, keepdims=True)


# ------------------------------------------------------------------------------
# Reference spur and power
# ------------------------------------------------------------------------------
def ref_spur_dbc(edge_times, f_ref):
    """Reference spur in dBc from the output's rising edge times.

    The line t_n = t_0 + n*Tv and the f_ref tone of the time error are fitted
    together by least squares, because a line fitted alone on a few reference
    periods takes up part of a sawtooth. Returns 20*log10(pi*A/Tv), which is
    20*log10(dt/Tv) for a sawtooth of height dt.
    """
    edges = _times(edge_times, "edge_times", least=3)
    f_ref = _number(f_ref, "f_ref")
    if f_ref <= 0:
        raise ValueError("f_ref must be positive")
    if (edges[-1] - edges[0]) * f_ref < 2:
        raise ValueError("edges span fewer than two reference periods")

    intervals = np.diff(edges)
    typical = np.median(intervals)
    if np.any(np.abs(intervals / typical - 1) > EDGE_SLACK):
        raise ValueError("edge train has a missing or extra edge")
    if 2 * f_ref * typical >= 1:
        raise ValueError("f_ref is not below half the edge rate")

    elapsed = edges - edges[0]
    index = np.arange(edges.size) - (edges.size - 1) / 2
    phase = 2 * np.pi * f_ref * elapsed
    basis = np.column_stack((np.ones(edges.size), index, np.cos(phase), np.sin(phase)))
    coefficients = np.linalg.lstsq(basis, elapsed, rcond=None)[0]
    period = coefficients[1]
    amplitude = math.hypot(coefficients[2], coefficients[3])
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(math.pi * amplitude / period)


def mean_power_mw(t, i_supply, v_supply, t_start, t_stop):
    """Mean power in mW drawn from a supply over [t_start, t_stop].

    i_supply is positive for current drawn from the supply. ngspice gives the
    branch current of a source the other sign, so pass -i(vdd) for a source
    written as vdd vdd 0. v_supply is a scalar or a waveform on t.
    """
    t, current = _series(t, i_supply)
    voltage = np.asarray(v_supply, dtype=float)
    if voltage.shape not in ((), t.shape) or not np.all(np.isfinite(voltage)):
        raise ValueError("v_supply must be finite, a scalar or one value a time point")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError("empty window")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError("window reaches outside the waveform")

    power = voltage * current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    energy = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return 1e3 * energy / (t_stop - t_start)

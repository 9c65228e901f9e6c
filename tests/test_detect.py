# ==============================================================================
# test_detect.py   Known-answer tests of the shared detection deck
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import detect  # noqa: E402

PS = 1e-12
NS = 1e-9
T = detect.T_REF
VDD = 1.2
VREG = 0.86
RAMP = 20 * PS
GATE = 120 * PS
GATE_INJ = 40 * PS
OUT_DELAY = 150 * PS

# acquisition from 224 with the gear: 216, 220, 224, 222, 223, 224, 223,
# 224, 223
START = 224
READS = [1, 0, 0, 1, 0, 0, 1, 0, 1]
CODE = 223
# search: 32 early, 16 late, 24 early, 20 late, 22 early, 21 late
SEARCH = [(32, 1), (16, 0), (24, 1), (20, 0), (22, 1), (21, 0)]
HELD = 22
GAIN_CODE = CODE + detect.GAIN_STEP


# ------------------------------------------------------------------------------
# A synthetic run of the deck
# ------------------------------------------------------------------------------
class Corner:
    name = "tt"
    header = "/models/header.spice"
    netlist = "/cells/cells.spice"
    vdd = VDD


def injection(k):
    return k * T + 2 * NS


def acquired():
    """Codes after each acquisition read, with the logic's gear."""
    codes, code, step, last = [], START, detect.GEAR, None
    for early in READS:
        if last is not None and early != last and step > 1:
            step //= 2
        last = early
        code = code - step if early else code + step
        codes.append(code)
    return codes


def period_codes():
    """DAC and trim code of each period, changed at the read before it."""
    dac, trim = [], []
    changes = {detect.FIRST_READ + 2 * index + 1: code for index, code in enumerate(acquired())}
    current = START
    for k in range(detect.PERIODS):
        current = changes.get(k, current)
        dac.append(GAIN_CODE if k >= detect.GAIN_START else current)
    trims = {detect.SEARCH_START + n: value for n, (value, _) in enumerate(SEARCH)}
    for k in range(detect.PERIODS):
        trim.append(trims.get(k, detect.TRIM_START if k < detect.SEARCH_START else HELD))
    return dac, trim


def ring_edges(advance, after_skip):
    """ring_p's rising edges: the ring realigns on every injected edge and
    its own edge at injection k comes advance(k) early; across the skipped
    period it runs two periods to an edge after_skip late."""
    edges = [0.5 * NS]
    own = {}
    k = 1
    while k < detect.PERIODS:
        start = injection(k - 1) - GATE
        if k == detect.SKIPPED:
            span, count, end = 2 * T + after_skip, 22, detect.AFTER_SKIP
        else:
            span, count, end = T - advance(k), 11, k
        if k == 1:
            start, span, count = edges[0], injection(1) - GATE - advance(1) - edges[0], 11
        step = span / count
        edges += [start + j * step for j in range(1, count + 1)]
        own[end] = edges[-1]
        k = end + 1
    return np.array(edges), own


def levels(rises, falls, high, low=0.0, start_high=False):
    """Breakpoints of a logic level with RAMP edges centred on its times."""
    points = [(0.0, high if start_high else low)]
    for time, value in sorted([(t, high) for t in rises] + [(t, low) for t in falls]):
        before = points[-1][1]
        points += [(time - RAMP / 2, before), (time + RAMP / 2, value)]
    return points


def square(rises, high):
    """A wave with the given rising edges and falls half-way between them."""
    rises = np.asarray(rises)
    falls = rises[:-1] + np.diff(rises) / 2
    return levels(rises, falls, high)


def steps(values, high):
    """Bit waves of per-period codes, each changed READ into the period before."""
    points = [(0.0, values[0] * high)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            time = (k - 1) * T + detect.READ
            points += [(time, values[k - 1] * high), (time + 50 * PS, values[k] * high)]
    return points


def synthetic(folder, advance=lambda k: 20 * PS, after_skip=-35 * PS, drop_sel=None, skip_at=None,
              tdc_flip=None):
    """Waves and log of one run; returns the base path and the log."""
    dac, trim = period_codes()
    ring, own = ring_edges(advance, after_skip)
    injected = {k: injection(k) for k in range(detect.PERIODS) if k != detect.SKIPPED}
    own_edges = set(own.values())
    recirculated = [edge + GATE for edge in ring if edge not in own_edges]
    inj_rise = np.sort(np.array(recirculated + list(injected.values())))
    skipped = detect.SKIPPED if skip_at is None else skip_at
    sel_periods = [k for k in range(detect.PERIODS) if k != skipped and k != drop_sel]

    # tdc_q holds each read from 3 ns after the reference edge
    reads = {detect.FIRST_READ + 2 * n: early for n, early in enumerate(READS)}
    reads.update({detect.SEARCH_START + n: early for n, (_, early) in enumerate(SEARCH)})
    if tdc_flip is not None:
        reads[tdc_flip] = 1 - reads[tdc_flip]
    q = [reads.get(k, 0) for k in range(detect.PERIODS)]
    q_points = [(0.0, 0.0)]
    for k in range(detect.PERIODS):
        time = k * T + 3 * NS
        q_points += [(time, q_points[-1][1]), (time + 50 * PS, q[k] * VDD)]

    skip_points = [(0.0, VDD), ((skipped - 1) * T + detect.READ, VDD),
                   ((skipped - 1) * T + detect.READ + 50 * PS, 0.0), (skipped * T + detect.READ, 0.0),
                   (skipped * T + detect.READ + 50 * PS, VDD)]
    references = np.array([injection(k) - GATE_INJ for k in range(detect.PERIODS)])
    waves = {
        "out": square(ring + OUT_DELAY, VREG),
        "tdc_q": q_points,
        "vreg": [(0.0, VREG)],
        "idd": [(0.0, -1.5e-3)],
        "sel": levels([injection(k) - 0.3 * NS for k in sel_periods],
                      [injection(k) + 0.3 * NS for k in sel_periods], VREG),
        "ring_p": square(ring, VREG),
        "ring_n": [(t, VREG - v) for t, v in square(ring, VREG)],
        "inj_p": square(inj_rise, VREG),
        "inj_n": [(t, VREG - v) for t, v in square(inj_rise, VREG)],
        "x_p": levels(references, references + 2 * NS, VREG),
        "x_n": [(t, VREG - v) for t, v in levels(references, references + 2 * NS, VREG)],
        "skip_n": skip_points,
        **{f"t{i}": steps([value >> i & 1 for value in trim], VDD) for i in range(detect.TRIM_BITS)},
        **{f"d{i}": steps([value >> i & 1 for value in dac], VDD) for i in range(detect.DAC_BITS)},
    }
    stop = detect.STOP
    grid = sorted({round(t, 16) for points in waves.values() for t, _ in points if 0 <= t <= stop}
                  | set(np.round(np.arange(0, stop, 0.25 * NS), 16)) | {stop})
    grid = np.array(grid)
    columns = [grid]
    for name in detect.WAVES:
        times, values = zip(*waves[name])
        columns.append(np.interp(grid, times, values))
    base = folder / "detect"
    np.savetxt(str(base) + ".txt", np.column_stack(columns), fmt="%.15e")

    log = [f"detect_acquire {detect.FIRST_READ + 2 * n} {early} {code}"
           for n, (early, code) in enumerate(zip(READS, acquired()))]
    log += [f"detect_search {detect.SEARCH_START + n} {value} {early}" for n, (value, early) in enumerate(SEARCH)]
    log += [f"detect_hold {HELD}", f"detect_gain {GAIN_CODE}"]
    return str(base), "\n".join(log) + "\n"


def gain_advance(k):
    if k == detect.GAIN_START:
        return 60 * PS
    if k > detect.GAIN_START:
        return 20 * PS + detect.GAIN_STEP * 15 * PS
    return 20 * PS


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_figures_known(tmp_path):
    base, log = synthetic(tmp_path, advance=gain_advance)
    found = detect.figures(VDD, base, log, START)
    assert found["code"] == CODE and found["gain_code"] == GAIN_CODE and found["start"] == START
    assert found["threshold"] == pytest.approx(21.5) and found["held"] == HELD
    assert found["jump"] == pytest.approx(20 * PS, abs=0.05 * PS)
    assert found["advance"] == pytest.approx(20 * PS, abs=0.05 * PS)
    assert found["gain"] == pytest.approx(15 * PS, abs=0.05 * PS)
    assert found["gate"] == pytest.approx(GATE, abs=0.05 * PS)
    assert found["gate_inj"] == pytest.approx(GATE_INJ, abs=0.05 * PS)
    assert found["ordinary_error"] == pytest.approx(-20 * PS, abs=0.05 * PS)
    assert found["after_skip_error"] == pytest.approx(-35 * PS, abs=0.05 * PS)
    assert found["vreg"] == pytest.approx(VREG)
    assert found["power_mw"] == pytest.approx(VDD * 1.5, rel=1e-6)


def test_figures_late_ring(tmp_path):
    # a ring that comes late is pushed earlier, so the jump turns negative
    base, log = synthetic(tmp_path, advance=lambda k: -30 * PS, after_skip=12 * PS)
    found = detect.figures(VDD, base, log, START)
    assert found["jump"] == pytest.approx(-30 * PS, abs=0.05 * PS)
    assert found["advance"] == pytest.approx(-30 * PS, abs=0.05 * PS)
    assert found["gain"] == pytest.approx(0.0, abs=0.05 * PS)
    assert found["after_skip_error"] == pytest.approx(12 * PS, abs=0.05 * PS)


def test_figures_wrong_start(tmp_path):
    base, log = synthetic(tmp_path)
    with pytest.raises(detect.DetectError, match="started at DAC code"):
        detect.figures(VDD, base, log, START + 1)


def test_figures_missing_select_pulse(tmp_path):
    base, log = synthetic(tmp_path, drop_sel=detect.HOLD_START + 1)
    with pytest.raises(detect.DetectError, match="sel pulsed"):
        detect.figures(VDD, base, log, START)


def test_figures_skip_in_the_wrong_period(tmp_path):
    base, log = synthetic(tmp_path, skip_at=detect.SKIPPED + 1)
    with pytest.raises(detect.DetectError, match="skip_n was low"):
        detect.figures(VDD, base, log, START)


def test_figures_read_differs_from_log(tmp_path):
    base, log = synthetic(tmp_path, tdc_flip=detect.SEARCH_START + 2)
    with pytest.raises(detect.DetectError, match="tdc_q in the waves"):
        detect.figures(VDD, base, log, START)


def test_figures_missing_waves(tmp_path):
    _, log = synthetic(tmp_path)
    with pytest.raises(ValueError):
        detect.figures(VDD, str(tmp_path / "absent"), log, START)


def test_figures_short_run(tmp_path):
    base, log = synthetic(tmp_path)
    rows = Path(base + ".txt").read_text().splitlines()
    Path(base + ".txt").write_text("\n".join(rows[:len(rows) // 2]) + "\n")
    with pytest.raises(detect.DetectError, match="ended at"):
        detect.figures(VDD, base, log, START)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
def test_parse_log_known():
    acquire, search, held, gain = detect.parse_log((CASES / "detect_log.txt").read_text())
    assert acquire == [(2, 1, 216), (4, 0, 220), (6, 0, 224), (8, 1, 222), (10, 0, 223), (12, 0, 224),
                       (14, 1, 223), (16, 0, 224), (18, 1, 223)]
    assert search[0] == (20, 32, 1) and search[-1] == (25, 21, 0) and len(search) == 6
    assert (held, gain) == (22, 229)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("detect_search 23 20 0\n", ""),
    lambda text: text.replace("detect_hold 22", "detect_hold twenty"),
    lambda text: text.replace("detect_acquire 4 0 220", "detect_acquire 5 0 220"),
    lambda text: text + "detect_gain 226\n",
    lambda text: ""])
def test_parse_log_garbled(edit):
    with pytest.raises(detect.DetectError):
        detect.parse_log(edit((CASES / "detect_log.txt").read_text()))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_fill_known():
    assert detect.fill("a @x@ b @y@ @x@", {"x": 1, "y": "z"}) == "a 1 b z 1"
    with pytest.raises(detect.DetectError):
        detect.fill("a @x@ @y@", {"x": 1})
    with pytest.raises(detect.DetectError):
        detect.fill("a @x@", {"x": 1, "y": 2})


def test_deck_fills_the_template(monkeypatch):
    monkeypatch.setattr(detect, "STDCELLS", "/kit/stdcells.spice")
    text = detect.deck(Corner(), ".ic v(x1.vreg)=0.862\n", 8, 262, 16)
    assert "@" not in text
    assert ".param band_word=8 dac_word=262 coarse_word=0 fine_word=16" in text
    assert ".param ratio_word=2 trim_word=32" in text
    assert ".ic v(x1.vreg)=0.862" in text and ".include /kit/stdcells.spice" in text
    assert f"tran 40p {detect.STOP:.4e}" in text
    assert f".include {detect.TOP}" in text and " squedge\n" in text


@pytest.mark.parametrize("band, code, fine", [(16, 262, 16), (8, 512, 16), (8, 262.5, 16), (8, 262, -1)])
def test_deck_refuses_codes(monkeypatch, band, code, fine):
    monkeypatch.setattr(detect, "STDCELLS", "/kit/stdcells.spice")
    with pytest.raises(detect.DetectError):
        detect.deck(Corner(), "", band, code, fine)

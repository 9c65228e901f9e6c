#!/usr/bin/env python3
# ==============================================================================
# detect.py   detection deck shared by the model and loop benches
# ==============================================================================
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from squedge import measure  # noqa: E402
from squedge.kit import STDCELLS  # noqa: E402

TEMPLATE = os.path.join(ROOT, "benches", "detect.sp")
TOP = os.path.join(ROOT, "top", "squedge.spice")

T_REF = 1 / 40e6
FCW = 11
DAC_BITS = 9
TRIM_BITS = 6
TRIM_START = 32
KICK_END = 6e-9

# ------------------------------------------------------------------------------
# Period plan
# ------------------------------------------------------------------------------
# The ring is injected in every period in integer mode. From FIRST_READ on
# the DAC code moves against tdc_q at the reset trim, DECISIONS decisions
# one every second period, with a step that starts at GEAR LSB and halves
# at every change of tdc_q. The trim is then bisected for the change of
# tdc_q, one injection a code, and held there for HOLD periods, whose
# middle injection gives the grid jump at out. One period is then skipped
# and the injection after it read, and last the DAC code steps by
# GAIN_STEP for GAIN periods, of which all but the first give the injected
# ring's gain.
FIRST_READ = 2
DECISIONS = 9
GEAR = 8
SEARCH_START = FIRST_READ + 2 * DECISIONS
HOLD_START = SEARCH_START + TRIM_BITS
HOLD = 3
SKIPPED = HOLD_START + HOLD
AFTER_SKIP = SKIPPED + 1
GAIN_START = AFTER_SKIP + 1
GAIN = 3
GAIN_STEP = 6
PERIODS = GAIN_START + GAIN
READ = 12e-9
TAIL = 6e-9
STOP = (PERIODS - 1) * T_REF + TAIL

# lines of the grid jump are fitted this far clear of each injection
JUMP_GUARD = 1.5e-9
# ring_p's edge reaches inj_p through the recirculation gate within this
GATE_LIMIT = 0.5e-9
# ring_p's own edge lies within this of the injected one
ADVANCE_WINDOW = 0.8e-9
# the reference edge at x_p lies within this of the rise of sel
REFERENCE_WINDOW = 1.5e-9

WAVES = {"out": "v(out)", "tdc_q": "v(tdc_q)", "vreg": "v(x1.vreg)", "idd": "i(vdd)",
         "sel": "v(x1.sel)", "ring_p": "v(x1.ring_p)", "ring_n": "v(x1.ring_n)",
         "inj_p": "v(x1.inj_p)", "inj_n": "v(x1.inj_n)", "x_p": "v(x1.xfine.x_p)",
         "x_n": "v(x1.xfine.x_n)", "skip_n": "v(skip_n)",
         **{f"t{index}": f"v(t{index})" for index in range(TRIM_BITS)},
         **{f"d{index}": f"v(d{index})" for index in range(DAC_BITS)}}


class DetectError(ValueError):
    """A detection deck whose figures can't be read."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def fill(template, fields):
    """template with every @name@ replaced by fields[name]; a field left
    unfilled or one that the template lacks is an error."""
    used = set(re.findall(r"@(\w+)@", template))
    missing = used - set(fields)
    extra = set(fields) - used
    if missing or extra:
        raise DetectError(f"template fields missing {sorted(missing)}, unknown {sorted(extra)}")
    return re.sub(r"@(\w+)@", lambda match: str(fields[match.group(1)]), template)


def deck(corner, levels, band, code, fine, name="detect", template=TEMPLATE):
    """The detection deck of a corner: corner carries header, netlist, vdd
    and name, levels is the text of its .ic lines, band and code the lock
    band and the DAC code the acquisition starts from, and fine the fine
    DTC code of integer mode."""
    for what, value, top in (("band", band, 15), ("code", code, 2 ** DAC_BITS - 1), ("fine", fine, 127)):
        if int(value) != value or not 0 <= value <= top:
            raise DetectError(f"{what} {value} is not a whole number from 0 to {top}")
    with open(template) as handle:
        text = handle.read()
    fields = {
        "title": f"{corner.name}, band {band}, from DAC code {code}",
        "header": corner.header, "netlist": corner.netlist, "stdcells": STDCELLS, "top": TOP,
        "levels": levels.rstrip("\n"),
        "vdd": f"{corner.vdd}", "ref_high": f"{T_REF / 2 - 50e-12:.4e}", "ref_period": f"{T_REF:.4e}",
        "kick_end": f"{KICK_END:.4e}", "kick_fall": f"{KICK_END + 50e-12:.4e}",
        "band": int(band), "dac": int(code), "coarse": 0, "fine": int(fine), "ratio": FCW - 9,
        "trim": TRIM_START, "gear": GEAR, "first_read": FIRST_READ, "read": f"{READ:.4e}",
        "decisions": DECISIONS, "hold": HOLD,
        "gain_step": GAIN_STEP, "tstop": f"{STOP:.4e}",
        "output": f"{name}.txt", "vectors": " ".join(WAVES.values()),
    }
    return fill(text, fields)


# ------------------------------------------------------------------------------
# Log and waves
# ------------------------------------------------------------------------------
def parse_log(log):
    """The deck's decisions from its log: acquisition (period, early, code),
    search (period, trim, early), held trim and stepped code."""
    def rows(tag, count):
        found = re.findall(rf"^{tag} (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)
        try:
            values = [tuple(int(round(float(field))) for field in row) for row in found]
        except ValueError as error:
            raise DetectError(f"a {tag} line does not parse") from error
        if len(values) != count:
            raise DetectError(f"the log holds {len(values)} {tag} lines, not {count}")
        return values

    acquire = rows("detect_acquire", DECISIONS)
    search = rows("detect_search", TRIM_BITS)
    single = {}
    for tag in ("detect_hold", "detect_gain"):
        found = re.findall(rf"^{tag} (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise DetectError(f"the log holds {len(found)} {tag} lines, not one")
        try:
            single[tag] = int(round(float(found[0])))
        except ValueError as error:
            raise DetectError(f"the {tag} line does not parse") from error
    if [row[0] for row in acquire] != list(range(FIRST_READ, SEARCH_START - 1, 2)):
        raise DetectError(f"the acquisition read periods {[row[0] for row in acquire]}")
    if [row[0] for row in search] != list(range(SEARCH_START, HOLD_START)):
        raise DetectError(f"the search read periods {[row[0] for row in search]}")
    return acquire, search, single["detect_hold"], single["detect_gain"]


def bus_codes(waves, bus, width, times, vdd):
    """Code on a bus of the top's ports at each of times."""
    time = waves[f"{bus}0"][0]
    codes = np.zeros(len(times), dtype=int)
    for index in range(width):
        high = np.interp(times, time, waves[f"{bus}{index}"][1]) > vdd / 2
        codes += high.astype(int) << index
    return codes


def select_pulses(waves, level):
    """Rise and fall of every whole sel pulse."""
    time, sel = waves["sel"]
    rises = measure.crossings(time, sel, level, "rise", min_spacing=T_REF / 2)
    falls = measure.crossings(time, sel, level, "fall", min_spacing=T_REF / 2)
    rises = rises[rises < falls[-1]] if falls.size else rises[:0]
    return rises, np.array([falls[falls > rise][0] for rise in rises])


def gate_delay(ring_rise, inj_rise, pulses):
    """Recirculation gate's delay, ring_p to inj_p, from ring edges well
    clear of the sel pulses."""
    clear = [edge for edge in ring_rise if np.all(np.abs(edge - pulses) > 3e-9)
             and np.all(np.abs(edge - pulses - T_REF) > 3e-9)]
    delays = measure.follow_delays(clear, inj_rise, GATE_LIMIT)
    if delays.size < 3:
        raise DetectError("fewer than three ring_p edges pass the recirculation gate clear of injection")
    return float(np.median(delays))


def reference_edges(x_rise, rises):
    """The reference edge at x_p inside each sel pulse's window."""
    found = []
    for rise in rises:
        inside = x_rise[(x_rise > rise - REFERENCE_WINDOW) & (x_rise < rise + REFERENCE_WINDOW)]
        if inside.size != 1:
            raise DetectError(f"{inside.size} reference edges at x_p near the sel pulse at {rise:.6g} s")
        found.append(inside[0])
    return np.array(found)


def figures(vdd, base, log, start):
    """Figures of one detection deck run; base is its path without suffix,
    log its ngspice log and start the DAC code it started from."""
    acquire, search, held, gain_code = parse_log(log)
    waves = measure.read_wrdata(base + ".txt", list(WAVES))
    time = waves["out"][0]
    if time[-1] < STOP - 1e-12:
        raise DetectError(f"the detection deck ended at {time[-1]:.4g} s, before its last injection")
    vreg = float(np.mean(waves["vreg"][1][time > SEARCH_START * T_REF]))
    level = vreg / 2

    # codes in the waves against the deck's decisions
    starts = np.arange(PERIODS) * T_REF + 1e-9
    dac = bus_codes(waves, "d", DAC_BITS, starts, vdd)
    trims = bus_codes(waves, "t", TRIM_BITS, starts, vdd)
    if dac[0] != start:
        raise DetectError(f"the detection deck started at DAC code {dac[0]}, not at {start}")
    code = acquire[-1][2]
    if list(dac[SEARCH_START - 1:GAIN_START]) != [code] * (GAIN_START - SEARCH_START + 1):
        raise DetectError(f"the DAC code moved after the acquisition: {list(dac)}")
    if list(dac[GAIN_START:]) != [gain_code] * GAIN:
        raise DetectError(f"the gain periods ran at codes {list(dac[GAIN_START:])}, not {gain_code}")
    search_trims = [row[1] for row in search]
    if list(trims[SEARCH_START:HOLD_START]) != search_trims:
        raise DetectError(f"the search ran at trims {list(trims[SEARCH_START:HOLD_START])}, not {search_trims}")
    if list(trims[HOLD_START:]) != [held] * (PERIODS - HOLD_START):
        raise DetectError(f"the trim moved after the search: {list(trims)}")
    reads = np.arange(SEARCH_START, HOLD_START) * T_REF + READ
    sampled = (np.interp(reads, time, waves["tdc_q"][1]) > vdd / 2).astype(int)
    if list(sampled) != [row[2] for row in search]:
        raise DetectError("tdc_q in the waves differs from the search's reads")
    skip = np.interp(np.arange(PERIODS) * T_REF + 2e-9, time, waves["skip_n"][1]) > vdd / 2
    if list(np.flatnonzero(~skip)) != [SKIPPED]:
        raise DetectError(f"skip_n was low in periods {list(np.flatnonzero(~skip))}, not in {SKIPPED} alone")

    threshold, half = measure.trim_threshold(search_trims, [row[2] for row in search])
    if half != 0.5 or held != int(threshold + half):
        raise DetectError(f"the trim search ended at {threshold:.1f} +- {half:.1f} with code {held} held")

    # sel pulses: one a period but the skipped one
    rises, falls = select_pulses(waves, level)
    rises, falls = rises[rises < STOP], falls[rises < STOP]
    periods = np.floor(rises / T_REF).astype(int)
    expected = [k for k in range(PERIODS) if k != SKIPPED]
    if list(periods) != expected:
        raise DetectError(f"sel pulsed in periods {list(periods)}, not in {expected}")

    # injected edges, the ring's own edges and the reference at x_p
    ring = waves["ring_p"][1] - waves["ring_n"][1]
    ring_rise = measure.crossings(time, ring, 0.0, "rise")
    ring_fall = measure.crossings(time, ring, 0.0, "fall")
    inj_rise = measure.crossings(time, waves["inj_p"][1] - waves["inj_n"][1], 0.0, "rise")
    x_rise = measure.crossings(time, waves["x_p"][1] - waves["x_n"][1], 0.0, "rise")
    index = {k: i for i, k in enumerate(periods)}
    read = [k for k in range(HOLD_START, PERIODS) if k != SKIPPED]
    chosen = [index[k] for k in read]
    try:
        injected = measure.last_in_windows(inj_rise, rises[chosen], falls[chosen])
    except ValueError as error:
        raise DetectError(f"an injection from period {HOLD_START} on left no edge at inj_p: {error}")
    injected = dict(zip(read, injected))
    gate = gate_delay(ring_rise, inj_rise, rises)
    references = dict(zip(read, reference_edges(x_rise, rises[chosen])))
    gate_inj = float(np.median([injected[k] - references[k] for k in read]))

    # advance of ring_p's own edge on each injected edge, taken at inj_p
    try:
        advances = measure.edge_advances(ring_rise, ring_fall, np.array([injected[k] for k in read]) - gate,
                                         np.zeros(len(read), dtype=int), ADVANCE_WINDOW)
    except ValueError as error:
        raise DetectError(f"the ring's own edge is not near an injected one: {error}")
    advances = dict(zip(read, advances))
    hold = list(range(HOLD_START, SKIPPED))
    advance = float(np.mean([advances[k] for k in hold]))
    stepped = float(np.mean([advances[k] for k in range(GAIN_START + 1, PERIODS)]))
    gain = (stepped - advance) / (gain_code - code)

    # grid jump at out at the middle injection of the hold
    out = measure.crossings(time, waves["out"][1], level, "rise")
    try:
        jump = float(measure.grid_jumps(out, [injected[k] for k in hold], JUMP_GUARD)[0])
    except ValueError as error:
        raise DetectError(f"no grid jump at the held trim: {error}")
    between = out[(out > injected[hold[0]] + 1.5e-9) & (out < injected[hold[-1]] - 1.5e-9)]
    ring_period = float(np.median(np.diff(between)))

    # A skipped period's own disturbance needs the injection after it,
    # whose edge the skip may move, so the error there is read against the
    # reference at x_p and the injection gate's delay of the hold.
    ordinary = float(np.mean([-advances[k] for k in hold]))
    own = ring_rise[np.abs(ring_rise + gate - references[AFTER_SKIP] - gate_inj) < ring_period / 2]
    if own.size != 1:
        raise DetectError(f"{own.size} ring edges within half a period of the injection after the skip")
    after_skip = float(own[0] + gate - references[AFTER_SKIP] - gate_inj)

    power = measure.mean_power_mw(time, -waves["idd"][1], vdd, injected[hold[0]], injected[hold[-1]])
    return {"code": code, "threshold": float(threshold), "held": held, "jump": jump, "advance": advance,
            "gain": float(gain), "start": start, "gain_code": gain_code, "gate": gate, "gate_inj": gate_inj,
            "ordinary_error": ordinary, "after_skip_error": after_skip, "ring_period": ring_period,
            "vreg": vreg, "power_mw": power, "acquire": acquire, "search": search,
            "advances": [float(advances[k]) for k in read]}

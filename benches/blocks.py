#!/usr/bin/env python3
# ==============================================================================
# blocks.py   block measurements for the model and swap benches
# ==============================================================================
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))

import detect  # noqa: E402
from squedge import measure  # noqa: E402

from squedge.kit import PDK, STDCELLS  # noqa: E402

F_REF = 40e6
T_REF = 1 / F_REF
FCW_INTEGER = 11
FINE_BITS = 7
COARSE_TAPS = 16
STAGES = 5
PS = 1e-12


class BenchError(RuntimeError):
    """A simulation or a measurement that could not give its figure."""


def _loop():
    """The loop bench, whose deck pieces the ring decks share. It is loaded
    only when a deck is built, because it puts benches/ first on the path."""
    import loop
    return loop


# ==============================================================================
# Measurements
# ==============================================================================
def _finite(values, what, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not numeric") from error
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{what} needs at least {least} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds NaN or inf")
    return array


def _rising(values, what, least=1):
    array = _finite(values, what, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{what} does not increase")
    return array


def frequency(edges):
    """Mean frequency of an edge train of one polarity."""
    edges = _rising(edges, "edges", least=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def stage_delays(inputs, outputs, window):
    """Delay from each input edge to the first output edge after it.

    inputs and outputs are edge times of one polarity each; an output edge
    more than window after its input edge is an error, because a missing
    edge would otherwise pair with the next cycle's."""
    inputs = _rising(inputs, "input edges")
    outputs = _rising(outputs, "output edges")
    if window <= 0:
        raise ValueError("window must be positive")
    delays = []
    for edge in inputs:
        after = outputs[outputs > edge]
        if after.size == 0:
            continue
        if after[0] - edge > window:
            raise ValueError(f"no output edge within {window:.3g} s of the input edge at {edge:.4g} s")
        delays.append(after[0] - edge)
    if not delays:
        raise ValueError("no output edge follows an input edge")
    return np.array(delays)


def trim_step(trims, delays):
    """Delay of ref_clk a trim code, from a straight line through the
    measured codes; a larger code must delay it."""
    trims = _finite(trims, "trim codes", least=2)
    delays = _finite(delays, "delays", least=2)
    if trims.size != delays.size or np.unique(trims).size < 2:
        raise ValueError("needs two or more distinct trim codes, one delay each")
    slope = np.polyfit(trims, delays, 1)[0]
    if not slope > 0:
        raise ValueError("ref_clk does not move later with the trim code")
    return float(slope)


def detection_offset(jump, flip, step, offset_rise):
    """(detection offset at trim code 0, trim code of zero jump).

    jump is the output grid's jump at an injected code whose detector error
    tdc_q changes on at trim code flip. The plant adds the tdc's own balance
    on a rising edge (offset_rise) to the offset, so it is taken out here."""
    jump, flip, step, offset_rise = _finite([jump, flip, step, offset_rise], "figures", least=4)
    if step <= 0:
        raise ValueError("trim step must be positive")
    return float(-jump - offset_rise - flip * step), float(flip + jump / step)


def skip_disturbance(after_skip, ordinary, aligned):
    """Ring edge after a skipped period beyond twice the drift of one
    injected period; detector errors at the injection after the skip, at an
    ordinary injection and at the point where injection leaves the output
    grid unmoved."""
    after_skip, ordinary, aligned = _finite([after_skip, ordinary, aligned], "errors", least=3)
    return float((after_skip - aligned) - 2 * (ordinary - aligned))


def fine_table(codes, delays, bits=FINE_BITS):
    """Delay of every fine code from the measured codes.

    codes must hold 0 and every single bit; each bit's weight is its delay
    less that of code 0, and a code's delay is code 0's plus the weights of
    its bits. Measured codes with more than one bit are returned beside the
    table as the difference between measurement and sum."""
    codes = [int(code) for code in _finite(codes, "codes")]
    delays = _finite(delays, "delays")
    if len(codes) != delays.size or len(set(codes)) != len(codes):
        raise ValueError("codes must be distinct and one a delay")
    measured = dict(zip(codes, delays))
    missing = [1 << bit for bit in range(bits) if (1 << bit) not in measured]
    if 0 not in measured or missing:
        raise ValueError(f"codes lack 0 or the single bits {missing}")
    weights = np.array([measured[1 << bit] - measured[0] for bit in range(bits)])
    table = np.array([measured[0] + sum(weights[bit] for bit in range(bits) if code >> bit & 1)
                      for code in range(1 << bits)])
    residue = {code: float(measured[code] - table[code]) for code in codes
               if code < (1 << bits) and bin(code).count("1") > 1}
    return table, weights, residue


def phase_shifts(kicks, kicked, reference, period):
    """Phase shift, in seconds of delay, that each kick leaves on an edge train.

    kicked and reference are edge times of one polarity from the runs with
    and without the kicks. The shift of kick k is the change of the time
    difference between the two trains across it, taken at the last edge
    before the kick and the last edge before the next kick (or the end).
    Positive means the kicked ring is late."""
    kicks = _rising(kicks, "kick times")
    kicked = _rising(kicked, "kicked edges", least=2)
    reference = _rising(reference, "reference edges", least=2)
    if period <= 0:
        raise ValueError("period must be positive")
    if abs(kicked[0] - reference[0]) > period / 4 or abs(kicked.size - reference.size) > 1:
        raise ValueError("the kicked and reference edge trains do not pair up")
    count = min(kicked.size, reference.size)
    difference = kicked[:count] - reference[:count]
    if np.any(np.abs(np.diff(difference)) > period / 4):
        raise ValueError("the edge trains slip by a large part of a period")
    ends = np.append(kicks[1:], reference[count - 1] + period / 2)
    shifts = []
    for kick, end in zip(kicks, ends):
        before = np.flatnonzero(reference[:count] < kick)
        after = np.flatnonzero(reference[:count] < end)
        if before.size == 0 or after.size == 0 or after[-1] <= before[-1] + 1:
            raise ValueError(f"the kick at {kick:.4g} s has too few edges around it")
        shifts.append(difference[after[-1]] - difference[before[-1]])
    return np.array(shifts)


def isf(kicks, shifts, reference, period, charge):
    """Impulse sensitivity in rad/C at the phase of each kick.

    The phase of a kick is its time after the last reference edge, over the
    period, in [0, 1). A kick that delays the ring gives a negative value:
    the sign follows Hajimiri and Lee, where charge that advances the
    phase is a positive excess phase."""
    kicks = _rising(kicks, "kick times")
    shifts = _finite(shifts, "shifts")
    reference = _rising(reference, "reference edges", least=2)
    if shifts.size != kicks.size:
        raise ValueError("one shift a kick")
    if period <= 0 or charge == 0:
        raise ValueError("period must be positive and charge not zero")
    last = reference[np.searchsorted(reference, kicks) - 1]
    if np.any(kicks < reference[0]):
        raise ValueError("a kick comes before the first reference edge")
    phase = ((kicks - last) / period) % 1.0
    order = np.argsort(phase)
    return phase[order], (-2 * np.pi * shifts / period / charge)[order]


def white_flicker(frequencies, density):
    """White level W (A^2/Hz) and flicker coefficient F (A^2) of
    S(f) = W + F/f, fitted on a log frequency grid to the amplitude
    spectral density density (A/sqrt(Hz))."""
    frequencies = _rising(frequencies, "frequencies", least=2)
    density = _finite(density, "density", least=2)
    if density.size != frequencies.size:
        raise ValueError("one density a frequency")
    if np.any(frequencies <= 0) or np.any(density < 0):
        raise ValueError("frequencies must be positive and densities not negative")
    power = density ** 2
    # relative error on each point, so both ends of the grid count
    basis = np.column_stack((np.ones_like(frequencies), 1 / frequencies)) / power[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)[0]
    return max(white, 0.0), max(flicker, 0.0)


def phase_noise(offsets, isf_phase, isf_value, bias_phase, white, flicker, nodes):
    """Single-sideband phase noise L(f) in dBc/Hz from cyclostationary
    current noise, after Hajimiri and Lee.

    isf_phase, isf_value  impulse sensitivity (rad/C) on a phase grid
    bias_phase            phases of the operating points, in [0, 1)
    white, flicker        W (A^2/Hz) and F (A^2) at each operating point
    nodes                 number of equal nodes that carry this source

    White noise gives S_phi = mean(G^2 W) / (2 pi f)^2 and flicker noise
    S_phi = mean(G sqrt(F))^2 / f / (2 pi f)^2, with the noise interpolated
    on the ISF's grid; L = S_phi / 2, summed over the nodes."""
    offsets = _finite(offsets, "offsets")
    grid = _finite(isf_phase, "isf phases", least=2)
    gamma = _finite(isf_value, "isf values", least=2)
    phases = _finite(bias_phase, "bias phases", least=2)
    white = _finite(white, "white levels", least=2)
    flicker = _finite(flicker, "flicker levels", least=2)
    if gamma.size != grid.size or not (phases.size == white.size == flicker.size):
        raise ValueError("phases and values differ in length")
    if np.any(offsets <= 0) or np.any(white < 0) or np.any(flicker < 0) or nodes < 1:
        raise ValueError("offsets positive, noise not negative, at least one node")
    if np.any(grid < 0) or np.any(grid >= 1) or np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    w = np.interp(grid, phases[order], white[order], period=1.0)
    fl = np.interp(grid, phases[order], flicker[order], period=1.0)
    weights = np.diff(np.append(np.sort(grid), np.sort(grid)[0] + 1))
    weights = weights[np.argsort(np.argsort(grid))]
    white_term = np.sum(weights * gamma ** 2 * w)
    flicker_term = np.sum(weights * gamma * np.sqrt(fl)) ** 2
    omega2 = (2 * np.pi * offsets) ** 2
    s_phi = nodes * (white_term + flicker_term / offsets) / omega2
    return 10 * np.log10(s_phi / 2)


def read_raw_ascii(path):
    """Vectors of an ngspice ascii raw file, as {name: array}; complex
    values keep their real part."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not an ascii raw file") from error
    fields = " ".join(lines[values:]).split()
    numbers = []
    index = 0
    try:
        for _ in range(points):
            index += 1
            for _ in range(count):
                numbers.append(float(fields[index].split(",")[0]))
                index += 1
    except (IndexError, ValueError) as error:
        raise ValueError(f"{path}: values end early or do not parse") from error
    data = np.array(numbers).reshape(points, count)
    if points < 1 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: no points, or NaN")
    result = {}
    for column, name in enumerate(names):
        result.setdefault(name, data[:, column])
    return result


def read_waves(path, names):
    """measure.read_wrdata, after dropping a last row that repeats the time
    of the row before it: ngspice can write the stop time twice when a step
    lands on it. Any other repeated time still fails."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error
    if len(lines) > 2:
        try:
            last, before = float(lines[-1].split()[0]), float(lines[-2].split()[0])
        except (IndexError, ValueError) as error:
            raise ValueError(f"{path}: not a table of numbers") from error
        if last == before:
            lines = lines[:-1]
    cleaned = f"{path}.read"
    with open(cleaned, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return measure.read_wrdata(cleaned, names)


# ==============================================================================
# Simulation session
# ==============================================================================
class Session:
    """One corner or sample under signoff: decks, runs and CPU time."""

    def __init__(self, bench):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            sys.exit(f"{bench}: {missing} is not set; run this bench through signoff")
        self.bench = bench
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.nodesets = {}
        self.cpu_minutes = 0.0
        self._counting = threading.Lock()
        with open(self.netlist) as handle:
            self.cells = handle.read()
        with open(os.path.join(PDK, "libs.tech/ngspice/.spiceinit")) as source:
            init = source.read().replace("$PDK_ROOT/$PDK", str(PDK))
        with open(os.path.join(self.folder, ".spiceinit"), "w") as target:
            target.write(init + "\nset num_threads=1\n")

    def simulate(self, name, deck, kind=None):
        """Run one deck. The first deck of a kind leaves its operating point
        as .nodeset lines, which replace NODESET in the later ones."""
        deck = deck.replace("NODESET\n", self.nodesets.get(kind, "") if kind else "")
        text, minutes, failure = _loop().run_deck(self.folder, name, deck, marks=("no such vector",))
        with self._counting:
            self.cpu_minutes += minutes
        if failure:
            raise BenchError(failure)
        if kind and kind not in self.nodesets:
            self.nodesets[kind] = _loop().operating_point(text)
        return os.path.join(self.folder, name), text

    def path(self, name):
        return os.path.join(self.folder, name)


def subckt(text, name):
    """The text of one subcircuit, .subckt to .ends, continuation lines joined."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return match.group(0).replace("\n+", " ")


def ring_stage(cells, stage):
    """One stage of the ring cell as a subcircuit ring_stageN with ports
    vreg vss vbn b0 b1 b2 b3 in_p in_n out_p out_n, taken from the netlist
    so that it follows the cell: the stage's inverters, latch, starve
    device, band bank and the wire loads on its own nets."""
    body = subckt(cells, "ring").splitlines()
    devices = []
    for line in body[1:-1]:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        name = fields[0].lower()
        exact = re.fullmatch(rf"x(pp|np|pn|nn|lpp|lnp|lpn|lnn|s){stage}", name)
        bank = re.fullmatch(rf"x[cw]{stage}[pn]\d", name)
        if exact or bank:
            devices.append(fields)
    if not devices:
        raise BenchError(f"ring stage {stage} has no devices in the netlist")
    by_name = {fields[0].lower(): fields for fields in devices}
    try:
        out_p, in_p = by_name[f"xpp{stage}"][1:3]
        out_n, in_n = by_name[f"xpn{stage}"][1:3]
    except KeyError as error:
        raise BenchError(f"ring stage {stage} lacks its inverters") from error
    nets = {net for fields in devices for net in fields[1:5]}
    loads = [line.split() for line in body if line.lower().startswith("cw_")
             and line.split()[1] in nets - {in_p, in_n}]
    rename = {in_p: "in_p", in_n: "in_n", out_p: "out_p", out_n: "out_n"}
    lines = [f".subckt ring_stage{stage} vreg vss vbn b0 b1 b2 b3 in_p in_n out_p out_n"]
    for fields in devices + loads:
        lines.append(" ".join(rename.get(word, word) for word in fields))
    lines.append(f".ends ring_stage{stage}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Ring with its loads
# ==============================================================================
# The ring deck is the loop bench's: the analog top less the gate and the
# coarse DTC, with ref_c driven from the bench. One pulse on ref_c starts
# the ring, which then runs free; injection is measured in the detection
# deck, which keeps the whole top.
RING_CELL = "squedge_ring"
FREE_SEGMENT = 14e-9
END_SEGMENT = 18e-9
FREE_SETTLE = 5e-9
START = (1e-9, 5e-9)
EDGE = 50e-12
RING_VECTORS = {"out": "v(out)", "vreg": "v(x1.vreg)", "vbn": "v(x1.vbn)", "idd": "i(vdd)",
                "sel": "v(x1.sel)", "n0": "v(x1.inj_p)", "n1": "v(x1.xring.s1p)",
                "n2": "v(x1.xring.s2p)", "n3": "v(x1.tap_p)", "n4": "v(x1.xring.s4p)",
                "n5": "v(x1.ring_p)"}
BASE_CODES = {"b": 0, "d": 256, "c": 0, "f": 64, "mc": 7, "swap": 0, "inj_en": 0}


def pulse_source(name, node, vdd, pulses, supply="vdd_logic"):
    """A kit buffer that gives one pulse from each (rise, fall) pair."""
    points = ["0 0"]
    for rise, fall in pulses:
        points.append(f"{rise:.5e} 0 {rise + EDGE:.5e} {vdd} {fall:.5e} {vdd} {fall + EDGE:.5e} 0")
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"x{name} {node} {name}_src {supply} 0 sg13g2_buf_1\n")


def segment_control(session, ends, codes, vectors, output, step="40p"):
    """One transient whose codes change at each segment end; codes holds one
    dict a segment, of every bus."""
    return _loop().segmented_control(session, codes, vectors, output, ends=ends, step=step)


def start_levels(session):
    """The ring rail's lines of the corner's start levels and the settled
    vreg among them. The DTC rail's lines are left out, because the ring
    deck has no coarse line running."""
    loop = _loop()
    try:
        return loop.start_levels(session, {"vdtc", "xldo_dtc"}), loop.level_file(session.name)["vreg"]
    except SystemExit as stop:
        raise BenchError(str(stop)) from None


def ring_run(session, tag, segments, vectors=RING_VECTORS):
    """Run the ring deck through segments of (length, codes) and return its
    waves, segment ends and log."""
    loop = _loop()
    codes = [dict(BASE_CODES, **changes) for _, changes in segments]
    ends = list(np.cumsum([length for length, _ in segments]))
    subckt = loop.top_without(RING_CELL, {"xgate", "xcoarse"}, ["ref_c"])
    # The regulator starts at its settled running levels, since it would
    # otherwise still recover from the static ring's operating point for
    # hundreds of nanoseconds.
    levels, _ = start_levels(session)
    control = segment_control(session, ends, codes, list(vectors.values()), f"{tag}.txt")
    deck = (loop.deck_head(session, f"ring with its loads, {tag}", subckt, loop.RING_PORTS, RING_CELL)
            + levels
            + pulse_source("refc", "ref_c", session.vdd, [START])
            + loop.static_codes(session, codes[0])
            + control)
    base, log = session.simulate(tag, deck, "ring")
    return read_waves(base + ".txt", list(vectors)), ends, log


def free_frequencies(session, waves, ends):
    """Frequency of each free-running segment, moved to the settled vreg of
    the start levels, where the regulator alone holds the running ring at
    the loop's operating point."""
    loop = _loop()
    time, out = waves["out"]
    _, settled = start_levels(session)
    found = []
    start = 0.0
    for end in ends:
        window = (time >= start + FREE_SETTLE) & (time <= end)
        vreg = float(np.mean(waves["vreg"][1][window]))
        edges = measure.crossings(time[window], out[window], vreg / 2, "rise")
        if len(edges) < 2:
            raise BenchError(f"the ring does not oscillate in the segment ending at {end:.3g} s")
        found.append(frequency(edges) * (1 + loop.RING_SUPPLY_GAIN * (settled - vreg) / vreg))
        start = end
    return np.array(found)


def choose_band(f_fast, f_slow, target):
    """Band whose code-256 frequency lies nearest target, from the two band
    ends; 1/f is linear in the band capacitance."""
    period = 1 / f_fast + (1 / f_slow - 1 / f_fast) * np.arange(16) / 15
    return int(np.argmin(np.abs(1 / period - target)))


# ==============================================================================
# Reference path: DTC, multiplexer, pulser and tdc
# ==============================================================================
# The path decks hold the fine DTC with its multiplexer, the pulser and the
# tdc on bench rails at the regulated level, with copies of ring stages from
# the netlist: stage 5 drives ring_p and ring_n from kit inverters, and
# stage 1, loaded by stage 2, takes inj_p and inj_n. The DTC deck adds the
# coarse line ahead of the fine one.
PATH_PERIOD = 8e-9
PATH_REF_HIGH = 3.5e-9
PATH_CHANGE = 6.5e-9
PATH_STEP = "25p"
COARSE_STOP = 10e-9
FINE_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127]
SWAP_CODES = [0, 127]
TDC_FINE = 64
TRIM_CODES = [0, 16, 48, 63]
TDC_STEP = "20p"
TDC_STEPS = 8
TDC_VALID = 1.5e-9
TDC_TAIL = 0.1e-9
TDC_SPAN = 0.4e-9
TDC_EARLY_REF = 10e-9
TDC_LATE_REF = 4e-9
TOP_LOADS = ("ring_p", "ring_n", "inj_p", "inj_n", "ref_c", "ref_dtc", "ref_sel", "ref_clk", "sel",
             "sel_n")


def top_wire_loads(nets):
    """The analog top's wire capacitors on the given nets."""
    with open(os.path.join(ROOT, "top/squedge.spice")) as handle:
        lines = [line.split() for line in handle if line.lower().startswith("cw_")]
    chosen = [" ".join(fields) for fields in lines if fields[1] in nets]
    if len(chosen) != len(nets):
        raise BenchError("top/squedge.spice lacks a wire load of the reference path")
    return "\n".join(chosen) + "\n"


def path_head(session, title, rails, band, trims=None):
    """Models, cells, bench rails and the ring stage copies; trims replaces
    the static trim and skip sources."""
    vreg, vbn = rails
    levels = " ".join("bhi" if band >> bit & 1 else "0" for bit in range(4))
    return f"""* {title}
.include {session.header}
.include {session.netlist}
.include {STDCELLS}
{ring_stage(session.cells, 1)}{ring_stage(session.cells, 2)}{ring_stage(session.cells, 5)}
.option method=trap trtol=20 rshunt=1e9 chgtol=1e-16

* rails through 1 ohm, at the regulated level of the ring deck
vdd  vdd      0 {session.vdd}
vlog vdd_logic 0 {session.vdd}
vreg vreg_src 0 {vreg:.5f}
rreg vreg_src vreg 1
creg vreg     0 1p
vdtc vdtc_src 0 {vreg:.5f}
rdtc vdtc_src vdtc 1
cdtc vdtc     0 1p
vbhi bhi      0 {session.vdd}

* starve bias at the ring deck's level, through the dac's diode impedance
vbn  vbn_src  0 {vbn:.5f}
rbn  vbn_src  vbn 2k
cbn  vbn      0 2p

* ring output stage from kit inverters, and the ring input load
xd4p s4p sp vreg 0 sg13g2_inv_2
xd4n s4n sn vreg 0 sg13g2_inv_2
xst5 vreg 0 vbn {levels} s4p s4n ring_p ring_n ring_stage5
xst1 vreg 0 vbn {levels} inj_p inj_n l1p l1n ring_stage1
xst2 vreg 0 vbn {levels} l1p l1n l2p l2n ring_stage2

{trims or _loop().trim_codes(session.vdd)}
xfine   vdtc vreg 0 ref_c f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 t5 swap sel
+       sel_n ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux
xskip   ref_sel ref_dtc skip_n vreg 0 sg13g2_and2_1
xpulser vreg 0 ref_sel sel sel_n pulser
xtdc    vdd 0 ref_clk ring_p ring_n tdc_q tdc
xq      q_load tdc_q vdd 0 sg13g2_buf_1
{top_wire_loads(TOP_LOADS)}"""


def level_source(name, node, vdd, levels, changes, supply="vdd_logic"):
    """A kit buffer whose input holds levels[k] from changes[k - 1] on."""
    points = [f"0 {levels[0] * vdd}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = changes[index - 1]
            points.append(f"{time:.5e} {levels[index - 1] * vdd} {time + EDGE:.5e} {levels[index] * vdd}")
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"x{name} {node} {name}_src {supply} 0 sg13g2_buf_1\n")


def dtc_run(session, tag, rails, band):
    """Fine codes at swap 0, two codes at swap 1 and code 64 at further trim
    codes, one reference pulse on ref_c a period; returns the delays from
    ref_c to the injected crossing, ref_clk's rise less the injected
    crossing at each trim code, the mean current from vdtc and the fine
    stage's ramp at code 64."""
    loop = _loop()
    plan = ([(code, 0, loop.TRIM_CODE) for code in FINE_CODES]
            + [(code, 1, loop.TRIM_CODE) for code in SWAP_CODES]
            + [(TDC_FINE, 0, trim) for trim in TRIM_CODES])
    periods = len(plan)
    vdtc = rails[0]
    changes = [k * PATH_PERIOD + PATH_CHANGE for k in range(periods)]
    pulses = [(k * PATH_PERIOD + 0.5e-9, k * PATH_PERIOD + 0.5e-9 + PATH_REF_HIGH) for k in range(periods)]
    trims = [f"v_skip_n s_skip_n 0 {session.vdd}",
             f"x_skip_n skip_n s_skip_n vdd_logic 0 sg13g2_buf_1"]
    trims += [level_source(f"t{bit}", f"t{bit}", session.vdd,
                           [trim >> bit & 1 for _, _, trim in plan], changes)
              for bit in range(loop.TRIM_BITS)]
    lines = [path_head(session, f"fine DTC and multiplexer, {tag}", rails, band,
                       "* trim codes and skip\n" + "\n".join(trims) + "\n"),
             "* reference pulse as the coarse line gives it",
             pulse_source("refc", "ref_c", vdtc, pulses, supply="vdtc"),
             "* codes, and the ring held at the level before an injected edge"]
    for bit in range(FINE_BITS):
        lines.append(level_source(f"f{bit}", f"f{bit}", session.vdd,
                                  [code >> bit & 1 for code, _, _ in plan], changes))
    swaps = [swap for _, swap, _ in plan]
    lines.append(level_source("swap", "swap", session.vdd, swaps, changes))
    lines.append(level_source("sp", "sp", session.vdd, swaps, changes))
    lines.append(level_source("sn", "sn", session.vdd, [1 - s for s in swaps], changes))
    vectors = ["v(ref_c)", "v(inj_p)", "v(inj_n)", "i(vdtc)", "v(xfine.fine_in)", "v(xfine.fine)",
               "v(ref_clk)"]
    lines.append(f""".control
set wr_singlescale
set numdgt=12
tran 5p {periods * PATH_PERIOD:.5e} 0 {PATH_STEP}
wrdata {tag}.txt {' '.join(vectors)}
.endc
.end
""")
    base, _ = session.simulate(tag, "\n".join(lines), None)
    waves = read_waves(base + ".txt", ["ref_c", "inj_p", "inj_n", "idtc", "fine_in", "fine", "ref_clk"])
    time = waves["ref_c"][0]
    reference = measure.crossings(time, waves["ref_c"][1], vdtc / 2, "rise")
    clock = measure.crossings(time, waves["ref_clk"][1], vdtc / 2, "rise")
    difference = waves["inj_p"][1] - waves["inj_n"][1]
    delays, leads = {}, {}
    for k, (code, swap, trim) in enumerate(plan):
        start, stop = k * PATH_PERIOD, k * PATH_PERIOD + PATH_CHANGE
        window = (time >= start) & (time < stop)
        edges = measure.crossings(time[window], difference[window], 0.0, "fall" if swap else "rise")
        ref = reference[(reference >= start) & (reference < stop)]
        clk = clock[(clock >= start) & (clock < stop)]
        if len(edges) != 1 or len(ref) != 1 or len(clk) != 1:
            raise BenchError(f"DTC period {k}: {len(ref)} reference, {len(edges)} injected "
                             f"and {len(clk)} ref_clk edges")
        if trim == loop.TRIM_CODE:
            delays[(code, swap)] = edges[0] - ref[0]
        if code == TDC_FINE and swap == 0:
            leads[trim] = clk[0] - edges[0]
    current = measure.mean_power_mw(time, -waves["idtc"][1], vdtc, 0.0, time[-1]) / vdtc

    # ramp of the fine stage at code 64, from the fall of its input
    k = plan.index((64, 0, loop.TRIM_CODE))
    window = (time >= k * PATH_PERIOD) & (time < k * PATH_PERIOD + PATH_CHANGE)
    start = measure.crossings(time[window], waves["fine_in"][1][window], vdtc / 2, "fall")
    end = measure.crossings(time[window], waves["fine"][1][window], vdtc / 2, "rise")
    if len(start) != 1 or len(end) != 1 or end[0] <= start[0]:
        raise BenchError("the fine stage's ramp at code 64 has no single start and end")
    return delays, leads, current, end[0] - start[0]


def coarse_run(session, tag, vdtc):
    """Delays of the 16 coarse taps after tap 0, and the line's mean current
    over one 40 MHz period, from one pulse; the taps are probed inside the
    cell, since the select multiplexer passes one of them."""
    lines = [f"""* coarse DTC taps, {tag}
.include {session.header}
.include {session.netlist}
.include {STDCELLS}
.option method=trap trtol=20 rshunt=1e9 chgtol=1e-16
vlog vdd_logic 0 {session.vdd}
vdtc vdtc_src 0 {vdtc:.5f}
rdtc vdtc_src vdtc 1
cdtc vdtc     0 1p
xcoarse vdtc 0 ref_in 0 0 0 0 ref_c dtc_coarse
* the fine DTC's driver as the load of ref_c
xn_load 0 ref_c 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xp_load vdtc ref_c vdtc vdtc sg13_lv_pmos w=8u l=0.13u ng=4
{top_wire_loads(("ref_c",))}""",
             pulse_source("ref", "ref_in", session.vdd, [(0.5e-9, 0.5e-9 + T_REF / 2)])]
    taps = [f"v(xcoarse.tap{k})" for k in range(COARSE_TAPS)]
    lines.append(f""".control
set wr_singlescale
set numdgt=12
tran 5p {COARSE_STOP:.5e} 0 {PATH_STEP}
wrdata {tag}.txt i(vdtc) {' '.join(taps)}
.endc
.end
""")
    base, _ = session.simulate(tag, "\n".join(lines), None)
    waves = read_waves(base + ".txt", ["idtc"] + [f"tap{k}" for k in range(COARSE_TAPS)])
    edges = []
    for k in range(COARSE_TAPS):
        found = measure.crossings(*waves[f"tap{k}"], vdtc / 2, "rise")
        if len(found) != 1:
            raise BenchError(f"coarse tap {k} has {len(found)} rising edges")
        edges.append(found[0])
    time, current = waves["idtc"]
    charge = measure.mean_power_mw(time, -current, 1.0, 0.0, time[-1]) * 1e-3 * time[-1]
    return np.array(edges) - edges[0], charge / T_REF


def tdc_offsets(session, tag, rails, band):
    """Balance point of the tdc on rising (swap 0) and falling (swap 1) ring
    edges: the ring crossing at which tdc_q flips, plus the recirculation
    gate's delay, less the injected crossing; positive means that the loop
    holds the ring's edge late. Bisection runs inside ngspice."""
    lines = [path_head(session, f"tdc balance, {tag}", rails, band),
             ".param ts=20n swp=0 tr=10n",
             ".param lo={swp > 0 ? vdd : 0} hi={swp > 0 ? 0 : vdd}",
             "* reference pulse as the coarse line gives it",
             f"vrefc refc_src 0 pwl(0 0 {{tr}} 0 {{tr+{EDGE}}} {rails[0]:.5f} {{tr+4n}} {rails[0]:.5f} {{tr+4n+{EDGE}}} 0)",
             "xrefc ref_c refc_src vdtc 0 sg13g2_buf_1"]
    for bit in range(FINE_BITS):
        level = (TDC_FINE >> bit & 1) * session.vdd
        lines.append(f"vf{bit} f{bit}_src 0 {level}\nxf{bit} f{bit} f{bit}_src vdd_logic 0 sg13g2_buf_1")
    lines.append("vswap swap_src 0 {swp > 0 ? vdd : 0}\nxswap swap swap_src vdd_logic 0 sg13g2_buf_1")
    # With early set the ring makes an edge of the injected polarity at 4 ns
    # and returns at 7 ns, which gives the recirculation gate's delay. The
    # edge near the injection comes at ts.
    lines.append(".param early=1 ta=3.98n")
    lines.append(".param ea={early > 0 ? hi : lo} eb={early > 0 ? lo : hi}")
    lines.append("vsp sp 0 pwl(0 {lo} {ta} {lo} {ta+40p} {ea} {ta+3n} {ea} {ta+3.04n} {lo} "
                 "{ts-20p} {lo} {ts+20p} {hi})")
    lines.append("vsn sn 0 pwl(0 {hi} {ta} {hi} {ta+40p} {eb} {ta+3n} {eb} {ta+3.04n} {hi} "
                 "{ts-20p} {hi} {ts+20p} {lo})")
    control = [".control", "set num_threads=1"]
    for swap in (0, 1):
        control += [
            f"alterparam swp={swap}", "alterparam ts=20n", "alterparam early=1", "alterparam ta=3.98n",
            f"alterparam tr={TDC_EARLY_REF}", "reset",
            f"tran 2p 13.5n 0 {TDC_STEP}",
            "let t_ring = -1", "let t_gin = -1", "let t_inj = -1",
            "meas tran t_ring when v(ring_p)=v(ring_n) cross=1 from=3.5n to=6n",
            "meas tran t_gin when v(inj_p)=v(inj_n) cross=1 from=3.5n to=6n",
            "meas tran t_inj when v(inj_p)=v(inj_n) cross=1 from=10n to=13.5n",
            "let t_gate = t_gin - t_ring",
            "let s_src = t_ring - 4n",
            "* later runs move the reference earlier, to skip the quiet time",
            f"let t_inj = t_inj - {TDC_EARLY_REF - TDC_LATE_REF}",
            f"let lo_t = t_inj - t_gate - s_src - {TDC_SPAN / 2}",
            f"let hi_t = t_inj - t_gate - s_src + {TDC_SPAN / 2}",
            "let t_from = t_inj - 1.2n", f"let t_q = t_inj + {TDC_VALID}", f"let t_stop = t_q + {TDC_TAIL}",
            'set tinj = "$&t_inj"', 'set tgate = "$&t_gate"', 'set tfrom = "$&t_from"',
            'set tstop = "$&t_stop"', 'set tq = "$&t_q"', 'set tlo = "$&lo_t"', 'set thi = "$&hi_t"',
            "alterparam early=0", "alterparam ta=0.1n", f"alterparam tr={TDC_LATE_REF}",
            "* the injected crossing alone, at the later reference",
            "reset", f"tran 2p $tstop 0 {TDC_STEP}",
            "let t_inj = -1",
            f"meas tran t_inj when v(inj_p)=v(inj_n) cross=1 from={TDC_LATE_REF} to=$tstop",
            'set tinj = "$&t_inj"',
            "* each run keeps its own ring crossing, so the last pair on either",
            "* side of the balance gives it without a further run",
            "set clo = -1", "set chi = -1",
            "foreach step " + " ".join(str(step) for step in range(1, TDC_STEPS + 1)),
            "  let mid = ($tlo + $thi) / 2", '  set midv = "$&mid"', "  alterparam ts=$midv",
            "  reset", f"  tran 2p $tstop 0 {TDC_STEP}",
            "  let q_at = -10", "  meas tran q_at find v(tdc_q) at=$tq",
            "  let t_cross = -1",
            "  meas tran t_cross when v(ring_p)=v(ring_n) cross=1 from=$tfrom to=$tstop",
            "  let seen = 0",
            "  if (q_at < -1) | (t_cross < 0)", f'    echo "tdc_failed swap {swap}"', "  end",
            f"  if (q_at > {session.vdd / 2}) & ({swap} < 0.5)", "    let seen = 1", "  end",
            f"  if (q_at < {session.vdd / 2}) & (q_at > -1) & ({swap} > 0.5)", "    let seen = 1", "  end",
            "  if seen > 0.5", '    set tlo = "$midv"', '    set clo = "$&t_cross"',
            "  else", '    set thi = "$midv"', '    set chi = "$&t_cross"', "  end",
            "end",
            "let cross_lo = $clo", "let cross_hi = $chi",
            "if (cross_lo < 0) | (cross_hi < 0)", f'  echo "tdc_failed swap {swap}"', "end",
            "let balance_ps = ((cross_lo + cross_hi) / 2 + $tgate - $tinj) * 1e12",
            "let window_ps = ($thi - $tlo) * 1e12",
            f'echo "tdc_balance swap {swap} $&balance_ps window $&window_ps"']
    control += [".endc", ".end"]
    _, log = session.simulate(tag, "\n".join(lines + control) + "\n", None)
    if "tdc_failed" in log:
        raise BenchError("tdc_q could not be read in a bisection run of the tdc deck")
    found = dict((int(m.group(1)), (float(m.group(2)), float(m.group(3))))
                 for m in re.finditer(r"^tdc_balance swap (\d) (\S+) window (\S+)", log, re.MULTILINE))
    if set(found) != {0, 1}:
        raise BenchError("the tdc deck printed no balance point for both edges")
    for swap, (balance, window) in found.items():
        if not (abs(balance) < 0.45 * TDC_SPAN / PS and 0 < window < 5):
            raise BenchError(f"tdc balance on swap {swap} is {balance} ps within {window} ps, "
                             "outside the bisection or not resolved")
    return found[0][0] * PS, found[1][0] * PS


# ==============================================================================
# Ring phase noise: impulse sensitivity and device noise
# ==============================================================================
# The kicked deck holds the ring, the multiplexer in recirculation, the
# pulser, the tdc and the output buffer on bench rails at the levels of the
# ring deck, so that both runs see exactly the same supply. The divider is
# left out; it loads tap_p only, and the ISF is taken at ring_p.
ISF_SETTLE = 30e-9
ISF_FIT = 20e-9
ISF_SPACING = 3
ISF_TAIL = 11
ISF_SKIP = 3
ISF_STEP = "20p"
ISF_DRIFT = 3e-12
KICK_WIDTH = 20e-12
BIAS_POINTS = 12
NOISE_OFFSETS = np.geomspace(1e3, 2e8, 34)
DEVICE_GROUPS = {"inverter_nmos": r"xn[pn]5", "inverter_pmos": r"xp[pn]5",
                 "latch": r"xl[pn][pn]5", "starve": r"xs5", "band_switch": r"xw5[pn]\d"}


def isf_run(session, tag, rails, band, period, kicks, charge):
    """One run of the ring, free up to ISF_SETTLE, kicked, then free again.

    The ring runs on bench rails, so its unkicked edges follow the free
    edges before the first kick, with a period that moves linearly to that
    of the free edges after the kicks. Returns the kick times, the rising
    edges of ring_p, that unkicked reference, the waves of stage 5 and the
    mean period."""
    vreg, vbn = rails
    levels = " ".join("bhi" if band >> bit & 1 else "0" for bit in range(4))
    times = [ISF_SETTLE + index * ISF_SPACING * period + index * period / kicks
             for index in range(kicks)]
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"] + [f"{t:.5e} 0 {t + KICK_WIDTH / 2:.5e} {peak:.5g} {t + KICK_WIDTH:.5e} 0" for t in times]
    stop = times[-1] + ISF_TAIL * period
    loads = ("ring_p", "ring_n", "inj_p", "inj_n", "tap_p", "tap_n", "ref_c", "ref_dtc",
             "ref_sel", "ref_clk", "sel", "sel_n")
    vectors = ["v(ring_p)", "v(ring_n)", "v(xring.s4p)", "v(xring.s4n)", "v(vbn)"]
    deck = f"""* ring impulse sensitivity, {tag}
.include {session.header}
.include {session.netlist}
.include {STDCELLS}
.option method=trap rshunt=1e9

* rails through 1 ohm, at the regulated level of the ring deck
vdd  vdd      0 {session.vdd}
vlog vdd_logic 0 {session.vdd}
vreg vreg_src 0 {vreg:.5f}
rreg vreg_src vreg 1
creg vreg     0 1p
vdtc vdtc_src 0 {vreg:.5f}
rdtc vdtc_src vdtc 1
cdtc vdtc     0 1p
vbhi bhi      0 {session.vdd}
vbn  vbn_src  0 {vbn:.5f}
rbn  vbn_src  vbn 2k
cbn  vbn      0 2p

xring   vreg 0 vbn {levels} inj_p inj_n ring_p ring_n tap_p tap_n ring
{_loop().trim_codes(session.vdd)}
xfine   vdtc vreg 0 ref_c 0 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 0 sel
+       sel_n ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux
xskip   ref_sel ref_dtc skip_n vreg 0 sg13g2_and2_1
xpulser vreg 0 ref_sel sel sel_n pulser
xtdc    vdd 0 ref_clk ring_p ring_n tdc_q tdc
xout    vreg 0 tap_p out outbuf
cout    out 0 100f
{top_wire_loads(loads)}
* one reference pulse starts the ring
{pulse_source("start", "ref_c", vreg, [START], supply="vdtc")}
* kicks of {charge:.3g} C into ring_p, one a phase step
ikick 0 ring_p pwl({' '.join(points)})

.control
set wr_singlescale
set numdgt=12
tran 2p {stop:.5e} 0 {ISF_STEP}
wrdata {tag}.txt {' '.join(vectors)}
.endc
.end
"""
    base, _ = session.simulate(tag, deck, None)
    free = read_waves(base + ".txt", ["ring_p", "ring_n", "s4p", "s4n", "vbn"])
    edges = measure.crossings(*free["ring_p"], vreg / 2, "rise")
    head = edges[(edges > ISF_FIT) & (edges < times[0])]
    tail = edges[edges > times[-1] + ISF_SKIP * period]
    if head.size < 3 or tail.size < 3:
        raise BenchError("the ring makes fewer than three free edges before or after the kicks")
    kicked = edges[edges > ISF_FIT]
    head_index = np.arange(head.size)
    tail_index = np.searchsorted(kicked, tail)
    head_period, offset = np.polyfit(head_index, head, 1)
    tail_period = np.polyfit(tail_index, tail, 1)[0]
    if abs(head_period - tail_period) > ISF_DRIFT:
        raise BenchError(f"the free period drifts from {head_period / PS:.2f} ps to "
                         f"{tail_period / PS:.2f} ps over the kicks")

    # The period may still drift slowly with the regulated bias, so it
    # moves linearly from the head's to the tail's.
    drift = (tail_period - head_period) / (np.mean(tail_index) - np.mean(head_index))
    index = np.arange(kicked.size)
    reference = offset + head_period * index + drift * (index ** 2 / 2 - np.mean(head_index) * index)
    return np.array(times), kicked, reference, free, (head_period + tail_period) / 2


def bias_points(free, first, period, count=BIAS_POINTS):
    """Node voltages of stage 5 at count phases of the cycle from first."""
    last = first + period
    phases = np.arange(count) / count
    times = first + phases * (last - first)
    return phases, {name: np.interp(times, *free[name]) for name in ("s4p", "s4n", "ring_p", "ring_n", "vbn")}


def stage_noise(session, tag, vreg, band, points):
    """White and flicker current noise into out_p of one ring stage at each
    bias point, by device group: {group: (white A^2/Hz, flicker A^2)}."""
    levels = " ".join("bhi" if band >> bit & 1 else "0" for bit in range(4))
    count = len(points["s4p"])
    control = [".control", "set filetype=ascii"]
    for index in range(count):
        control += [f"alter vinp dc={points['s4p'][index]:.5f}", f"alter vinn dc={points['s4n'][index]:.5f}",
                    f"alter vhp dc={points['ring_p'][index]:.5f}", f"alter vhn dc={points['ring_n'][index]:.5f}",
                    f"alter vbn dc={points['vbn'][index]:.5f}",
                    f"noise v(sense) vinp dec 4 {NOISE_OFFSETS[0]:.3g} 1e10 1",
                    "setplot noise1", f"write {tag}_{index}.raw", "destroy all"]
    control += [".endc", ".end"]
    deck = f"""* ring stage noise at the bias points of its cycle, {tag}
.include {session.header}
.include {session.netlist}
{ring_stage(session.cells, 5)}
vreg vreg 0 {vreg:.5f}
vbhi bhi  0 {session.vdd}
vbn  vbn  0 0
vinp in_p 0 dc 0 ac 1
vinn in_n 0 0
vhp  hold_p 0 0
vhn  hold_n 0 0
* out_p is held through a sense source, so its current noise reads as
* volts on sense
vsp  out_p hold_p 0
vsn  out_n hold_n 0
hs   sense 0 vsp 1
xst  vreg 0 vbn {levels} in_p in_n out_p out_n ring_stage5
""" + "\n".join(control) + "\n"
    base, _ = session.simulate(tag, deck, None)
    groups = {name: ([], []) for name in DEVICE_GROUPS}
    for index in range(count):
        vectors = read_raw_ascii(f"{base}_{index}.raw")
        frequencies = vectors.get("frequency")
        if frequencies is None:
            raise BenchError(f"{tag}_{index}.raw holds no noise spectrum")
        totals = {name: np.zeros_like(frequencies) for name in DEVICE_GROUPS}
        seen = set()
        for name, values in vectors.items():
            match = re.fullmatch(r"onoise_n\.xst\.(x\w+)\.nsg13_lv_[np]mos", name)
            if not match:
                continue
            for group, pattern in DEVICE_GROUPS.items():
                if re.fullmatch(pattern, match.group(1)):
                    totals[group] += values ** 2
                    seen.add(group)
        if seen != set(DEVICE_GROUPS):
            raise BenchError(f"{tag}_{index}.raw lacks the groups {sorted(set(DEVICE_GROUPS) - seen)}")
        for group, power in totals.items():
            white, flicker = white_flicker(frequencies, np.sqrt(power))
            groups[group][0].append(white)
            groups[group][1].append(flicker)
    return {group: (np.array(w), np.array(f)) for group, (w, f) in groups.items()}


# ==============================================================================
# Corner parameters
# ==============================================================================
BAND_SPAN = (400e6, 500e6)
RESET_BAND = 8
CURVE_CODES = (64, 448)
GUESS_MARGIN = 16
DAC_SLOPE_GUESS = 5.5e-4
KICK_FRACTION = 0.02
BOLTZMANN = 1.380649e-23
CRYSTAL_FLOOR_DBC_HZ = -155.0
REGULATOR_SETTLE_US = 14.2


def band_estimates(f_fast, f_slow):
    """Code-256 frequency of every band from the two band ends."""
    period = 1 / f_fast + (1 / f_slow - 1 / f_fast) * np.arange(16) / 15
    return 1 / period


def ring_plan(f_fast, f_slow, target):
    """Bands of the tuning curve, the lock band and the code guess there."""
    estimates = band_estimates(f_fast, f_slow)
    band = choose_band(f_fast, f_slow, target)
    guess = 256 + (target / estimates[band] - 1) / DAC_SLOPE_GUESS
    guess = int(round(min(max(guess, GUESS_MARGIN), 511 - GUESS_MARGIN)))
    # The logic holds the reset band while it waits for its presets, so the
    # model reads that band too.
    bands = sorted({int(b) for b in np.flatnonzero((estimates >= BAND_SPAN[0]) & (estimates <= BAND_SPAN[1]))}
                   | {band, RESET_BAND})
    return bands, band, guess


def derived_points(f_fast, f_slow, points, band):
    """Tuning points for the bands that were not simulated.

    The logic's band search visits every band, so the model needs a curve
    for each. The frequency at code 256 follows the band ends, 1/f linear
    in the band capacitance, and the DAC gain relative to it is the lock
    band's."""
    codes, frequencies = np.array([[p[1], p[2]] for p in points if p[0] == band]).T
    slope, offset = np.polyfit(codes, frequencies, 1)
    relative = slope / (offset + 256 * slope)
    measured = {p[0] for p in points}
    estimates = band_estimates(f_fast, f_slow)
    derived = []
    for b in range(16):
        if b not in measured:
            derived += [[b, code, float(estimates[b] * (1 + relative * (code - 256)))] for code in CURVE_CODES]
    return derived


def curve(session, bands, band, guess, target):
    """Tuning points, the lock band's operating point at the guess, and the
    free-running code at target with the lock band's slope, from one
    transient of the ring deck."""
    segments = []
    for b in bands:
        codes = sorted(set(CURVE_CODES) | ({guess} if b == band else set()))
        segments += [(FREE_SEGMENT, {"b": b, "d": code}) for code in codes]
    waves, ends, _ = ring_run(session, "ring_curve", segments)
    free = free_frequencies(session, waves, ends)
    points = [[seg[1]["b"], seg[1]["d"], float(f)] for seg, f in zip(segments, free)]

    index = segments.index((FREE_SEGMENT, {"b": band, "d": guess}))
    start, stop = (ends[index - 1] if index else 0.0) + FREE_SETTLE, ends[index]
    lock = operating_window(session, waves, start, stop)

    codes, f_band = np.array(sorted([p[1], p[2]] for p in points if p[0] == band)).T
    if np.any(np.diff(f_band) <= 0):
        raise BenchError(f"band {band} does not speed up with the DAC code: {f_band / 1e6} MHz")
    # The curve bends over the DAC range, so the free-running code follows
    # its segments, as the plant's tuning does. A straight line through the
    # three codes put it at 310 at tt, 34 LSB above the segments' 276.
    free_code = float(np.interp(target, f_band, codes))
    return {"points": points, "lock": lock, "free_code": free_code, "slope": np.polyfit(codes, f_band, 1)[0]}


# ==============================================================================
# Detection offset at fixed codes
# ==============================================================================
def detection(session, band, free_code):
    """The loop's detection deck (benches/detect.sp) in the lock band, from
    the free-running code of the integer word."""
    loop = _loop()
    start = int(round(min(max(free_code, 0), 511)))
    try:
        levels = loop.start_levels(session, ())
    except SystemExit as stop:
        raise BenchError(str(stop)) from None
    deck = detect.deck(session, levels, band, start, loop.D0_STEPS)
    base, log = session.simulate("detect", deck, None)
    return detect.figures(session.vdd, base, log, start)


def settled_jump(found, settled):
    """The detection deck's grid jump moved to the settled vreg of the start
    levels, with the ring's supply gain."""
    period, vreg = found["ring_period"], found["vreg"]
    settled_period = period / (1 + _loop().RING_SUPPLY_GAIN * (settled - vreg) / vreg)
    return found["jump"] - FCW_INTEGER * (settled_period - period)


def operating_window(session, waves, start, stop):
    """Levels, power and stage delays of the ring over one window."""
    time = waves["out"][0]
    window = (time >= start) & (time <= stop)
    vreg = float(np.mean(waves["vreg"][1][window]))
    vbn = float(np.mean(waves["vbn"][1][window]))
    power = measure.mean_power_mw(time, -waves["idd"][1], session.vdd, start, stop)
    rise, fall = [], []
    for stage in range(1, STAGES + 1):
        before = waves[f"n{stage - 1}"][1][window]
        after = waves[f"n{stage}"][1][window]
        t = time[window]
        falls_in = measure.crossings(t, before, vreg / 2, "fall")
        rises_in = measure.crossings(t, before, vreg / 2, "rise")
        rise.extend(stage_delays(falls_in, measure.crossings(t, after, vreg / 2, "rise"), 1e-9))
        fall.extend(stage_delays(rises_in, measure.crossings(t, after, vreg / 2, "fall"), 1e-9))
    edges = measure.crossings(time[window], waves["out"][1][window], vreg / 2, "rise")
    ring_p = waves["n5"][1][window]
    crossing = measure.crossings(time[window], ring_p, vreg / 2, "rise")
    slope = np.gradient(ring_p, time[window])
    return {"vreg": vreg, "vbn": vbn, "power_mw": power, "rise_s": float(np.mean(rise)),
            "fall_s": float(np.mean(fall)), "frequency": frequency(edges),
            "slope": float(np.median(np.interp(crossing, time[window], slope)))}


def ring_noise(session, rails, band, f_ring, kicks):
    """Phase noise of the ring by device group, from the ISF of ring_p and
    the stage's noise at the bias points of its cycle."""
    period = 1 / f_ring
    vreg = rails[0]
    # q_max of ring_p is about 100 fF times the swing
    charge = KICK_FRACTION * 100e-15 * vreg
    times, kicked, reference, free, true_period = isf_run(session, "ring_isf", rails, band,
                                                         period, kicks, charge)
    shifts = phase_shifts(times, kicked, reference, true_period)
    grid, gamma = isf(times, shifts, reference, true_period, charge)
    quiet = reference[reference < times[0] - true_period]
    phases, points = bias_points(free, quiet[-1], true_period)
    groups = stage_noise(session, "ring_noise", vreg, band, points)
    curves = {}
    for group, (white, flicker) in groups.items():
        level = phase_noise(NOISE_OFFSETS, grid, gamma, phases, white, flicker, 2 * STAGES)
        curves[group] = [[float(f), float(l)] for f, l in zip(NOISE_OFFSETS, level)]
    return curves, 1 / true_period, grid, gamma


def tdc_decision_noise(cells, slope):
    """kT/C of the tdc's two hold capacitors over the ring's slope at the
    balance point, as an rms time."""
    body = subckt(cells, "tdc")
    found = re.findall(r"^xch[pn]\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", body, re.MULTILINE)
    if len(found) != 2:
        raise BenchError("the tdc has no pair of hold capacitors xchp and xchn")
    total = 0.0
    for width, length in found:
        w, l = float(width), float(length)
        capacitance = 1.5e-15 * w * l + 40e-18 * 2 * (w + l)
        total += BOLTZMANN * 300 / capacitance
    return math.sqrt(total) / slope


def dtc_noise(session, tag, vdtc):
    """White and flicker current noise of the fine DTC's ramp into its node
    held at half of vdtc, and the ramp current there."""
    body = subckt(session.cells, "dtc_fine_mux").splitlines()
    # A series resistor between the pmos and the node (xr_fine, cw_fine_r)
    # is taken when the cell has one.
    required = ("xp_fine", "xn_fine", "cw_fine")
    names = required + ("xr_fine", "cw_fine_r")
    lines = [line for line in body if line.split() and line.split()[0].lower() in names]
    found = {line.split()[0].lower() for line in lines}
    if not set(required) <= found or len(found) != len(lines):
        raise BenchError("dtc_fine_mux lacks its fine ramp devices")
    deck = f"""* fine DTC ramp noise, {tag}
.include {session.header}
.include {session.netlist}
.subckt fine_ramp vdtc vss fine_in fine
{chr(10).join(lines)}
.ends fine_ramp
vdtc vdtc 0 {vdtc:.5f}
vin  fine_in 0 dc 0 ac 1
vhold hold 0 {vdtc / 2:.5f}
* the ramp node is held through a sense source, so its current noise
* reads as volts on sense
vs   fine hold 0
hs   sense 0 vs 1
x1   vdtc 0 fine_in fine fine_ramp
.control
set filetype=ascii
op
let ramp = vs#branch
echo "ramp_current $&ramp"
noise v(sense) vin dec 4 {NOISE_OFFSETS[0]:.3g} 1e10
setplot noise1
write {tag}.raw onoise_spectrum
.endc
.end
"""
    base, log = session.simulate(tag, deck, None)
    found = re.search(r"^ramp_current (\S+)", log, re.MULTILINE)
    if not found:
        raise BenchError(f"{tag} printed no ramp current")
    vectors = read_raw_ascii(base + ".raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError(f"{tag}.raw holds no noise spectrum")
    white, flicker = white_flicker(vectors["frequency"], vectors["onoise_spectrum"])
    return white, flicker, abs(float(found.group(1)))


def ramp_jitter(white, current, ramp):
    """rms time error of a threshold crossing after a ramp of length ramp
    driven by current with white noise white (A^2/Hz, single-sided)."""
    if white < 0 or current <= 0 or ramp <= 0:
        raise ValueError("noise must not be negative, current and ramp positive")
    return math.sqrt(white * ramp / 2) / current


def collect(session, full=True, kicks=24, band=None, codes=None):
    """Every block figure of one corner or sample, as the loop model's
    parameter data, with the figures that the bench prints beside it.

    full measures the tuning curve over the bands of 400 to 500 MHz and the
    code under injection; otherwise the ring runs free in one band at the
    given codes."""
    target = FCW_INTEGER * F_REF
    printed, notes = {}, []

    # ring with its loads
    if full:
        waves, ends, _ = ring_run(session, "ring_ends", [(END_SEGMENT, {"b": 0}), (END_SEGMENT, {"b": 15})])
        f_fast, f_slow = free_frequencies(session, waves, ends)
        bands, band, guess = ring_plan(f_fast, f_slow, target)
        ring = curve(session, bands, band, guess, target)
        points, lock = ring["points"], ring["lock"]
        derived = derived_points(f_fast, f_slow, points, band)
        points = points + derived
        notes.append("tuning points of bands " + " ".join(str(b) for b in sorted({p[0] for p in derived}))
                     + " are derived, not simulated: 1/f linear in the band from the band ends at "
                     "code 256, with the lock band's relative DAC gain")
        # The detection deck, the longest run, needs only the band and the
        # free-running code, so it runs in its own ngspice process beside
        # the DTC, TDC and noise decks below.
        background = ThreadPoolExecutor(1)
        detecting = background.submit(detection, session, band, ring["free_code"])
        background.shutdown(wait=False)
        printed.update(ring_band0_mhz=f_fast / 1e6, ring_band15_mhz=f_slow / 1e6, lock_band=band,
                       dac_gain_khz=ring["slope"] / 1e3, free_code_440=ring["free_code"])
    else:
        waves, ends, _ = ring_run(session, "ring_lock", [(FREE_SEGMENT, {"b": band, "d": code}) for code in codes])
        free = free_frequencies(session, waves, ends)
        points = [[band, code, float(f)] for code, f in zip(codes, free)]
        lock = operating_window(session, waves, ends[-2] + FREE_SETTLE, ends[-1])
        offset = 0.0
        ring_power = lock["power_mw"]
        notes.append("injected_offset_lsb is not measured by the swap bench and is set to 0")
    rails = (lock["vreg"], lock["vbn"])
    rise_fall = lock["rise_s"] - lock["fall_s"]
    printed.update(vreg_v=lock["vreg"], ring_mhz=lock["frequency"] / 1e6,
                   ring_rise_ps=lock["rise_s"] / PS, ring_fall_ps=lock["fall_s"] / PS,
                   ring_rise_fall_ps=rise_fall / PS)

    # DTC and multiplexer
    delays, clock_leads, _, ramp = dtc_run(session, "dtc", rails, band)
    taps, coarse_current = coarse_run(session, "coarse", rails[0])
    table, weights, residue = fine_table(FINE_CODES, [delays[(code, 0)] for code in FINE_CODES])
    swap_offsets = [delays[(code, 1)] - delays[(code, 0)] for code in SWAP_CODES]
    for bit, weight in enumerate(weights):
        printed[f"dtc_bit{bit}_ps"] = weight / PS
    for code, value in residue.items():
        printed[f"dtc_code{code}_residue_ps"] = value / PS
    printed.update(dtc_fine_span_ps=(table[-1] - table[0]) / PS, dtc_coarse_span_ps=taps[-1] / PS,
                   dtc_delay0_ns=delays[(0, 0)] * 1e9,
                   swap_offset_code0_ps=swap_offsets[0] / PS, swap_offset_code127_ps=swap_offsets[1] / PS)
    notes.append("fine_ps is built from the delays of code 0 and the seven single bits; "
                 "codes 127 and more-bit codes are printed as residues against that sum")

    # tdc balance points
    offset_rise, offset_fall = tdc_offsets(session, "tdc", rails, band)
    printed.update(tdc_offset_rise_ps=offset_rise / PS, tdc_offset_fall_ps=offset_fall / PS)

    # noise estimates
    curves, carrier, grid, gamma = ring_noise(session, rails, band, lock["frequency"], kicks)
    white, flicker, current = dtc_noise(session, "dtc_noise", rails[0])
    reference_jitter = ramp_jitter(white, current, ramp)
    decision = tdc_decision_noise(session.cells, abs(lock["slope"]))
    printed.update(isf_rms=float(np.sqrt(np.mean(gamma ** 2)) * 100e-15 * rails[0]),
                   isf_dc=float(np.mean(gamma) * 100e-15 * rails[0]),
                   ring_l_1mhz_dbc_hz=10 * math.log10(sum(10 ** (np.interp(6, np.log10(NOISE_OFFSETS),
                                                     [l for _, l in curve]) / 10) for curve in curves.values())),
                   ref_jitter_fs=reference_jitter * 1e15, tdc_noise_fs=decision * 1e15)
    notes.append("ring phase noise is an estimate from the ISF of ring_p (kicked transient) and "
                 ".noise of stage 5 at the bias points of its cycle, applied to all ten stage nodes")
    notes.append("ref_jitter_rms_ps is the white noise of the fine DTC's ramp only; the coarse "
                 "line, pulser and multiplexer gates are not included")
    notes.append("tdc noise_rms_ps is kT/C of the hold capacitors over the ring's slope")
    notes.append(f"crystal_floor_dbc_hz {CRYSTAL_FLOOR_DBC_HZ} and regulator_settle_us "
                 f"{REGULATOR_SETTLE_US} are the architecture's figures, not simulated here")

    # code under injection, once the detection deck has ended
    if full:
        found = detecting.result()
        _, settled = start_levels(session)
        if found["gain"] <= 0:
            raise BenchError(f"the injected ring did not speed up with the DAC code: {found['gain'] / PS:.2f} ps a code")
        injected = found["code"] - settled_jump(found, settled) / found["gain"]
        offset = injected - ring["free_code"]
        printed.update(injected_code_440=injected, injected_offset_lsb=offset,
                       detect_start_code=found["start"], detect_dac_code=found["code"],
                       detect_gain_code=found["gain_code"], detect_jump_ps=found["jump"] / PS,
                       detect_lsb_injected_ps=found["gain"] / PS, detect_vreg_mv=found["vreg"] * 1e3)
        notes.append("the code under injection is the detection deck's code less its grid jump, moved to "
                     "the settled vreg, over the injected ring's gain")

    # detection offset, trim step and the skipped period
    trims = sorted(clock_leads)
    step = trim_step(trims, [clock_leads[trim] for trim in trims])
    tdc_extra = {"trim_step_ps": step / PS}
    printed.update(trim_step_ps=step / PS,
                   ref_clk_lead_trim0_ps=clock_leads[0] / PS, ref_clk_lead_trim63_ps=clock_leads[63] / PS)
    if full:
        detection_ps, zero = detection_offset(found["jump"], found["threshold"], step, offset_rise)
        aligned = found["ordinary_error"] + found["jump"]
        skip = skip_disturbance(found["after_skip_error"], found["ordinary_error"], aligned)
        tdc_extra.update(detection_offset_ps=detection_ps / PS, skip_disturbance_ps=skip / PS)
        printed.update(detection_offset_ps=detection_ps / PS, trim_zero_code=zero,
                       skip_disturbance_ps=skip / PS, trim_flip_code=found["threshold"],
                       trim_held_code=found["held"], held_jump_ps=found["jump"] / PS,
                       held_error_ps=found["ordinary_error"] / PS,
                       skip_error_ps=found["after_skip_error"] / PS, recirculation_gate_ps=found["gate"] / PS,
                       injection_gate_ps=found["gate_inj"] / PS)
        notes.append("detection_offset_ps is the output grid's jump, negated, in the detection deck at "
                     "the trim code where tdc_q changes, taken to trim code 0 with trim_step_ps and "
                     "less offset_rise_ps, which the plant adds")
        notes.append("skip_disturbance_ps is the detector error after one skipped period less "
                     "twice that of the held injections, both from the point where injection "
                     "leaves the output grid unmoved (error plus jump at the held trim)")
    # power from vdd: the whole top in the detection deck, or else the ring
    # deck and the coarse line's charge a reference period drawn through
    # its regulator
    dtc_power = coarse_current * session.vdd * 1e3
    if full:
        power = found["power_mw"]
        printed.update(power_coarse_mw=dtc_power, power_mw=power)
        notes.append("power_mw is the analog top's mean draw from vdd over the detection deck's held "
                     "injections in integer mode")
    else:
        power = ring_power + dtc_power
        printed.update(power_ring_deck_mw=ring_power, power_coarse_mw=dtc_power, power_mw=power)

    data = {
        "corner": session.name + (f" sample {session.seed}" if session.seed else ""),
        "source": "schematic",
        "measured": True,
        "f_ref_hz": F_REF,
        "crystal_floor_dbc_hz": CRYSTAL_FLOOR_DBC_HZ,
        "power_mw": power,
        "regulator_settle_us": REGULATOR_SETTLE_US,
        "ring": {
            "tuning_band_dac_hz": points,
            "injected_offset_lsb": float(offset),
            "rise_fall_ps": rise_fall / PS,
            "noise_carrier_hz": carrier,
            "phase_noise_dbc_hz": curves,
        },
        "dtc": {
            "fine_ps": [float(value) for value in (table - table[0]) / PS],
            "coarse_ps": [float(value) for value in taps / PS],
            "swap_offset_ps": float(np.mean(swap_offsets) / PS),
            "ref_jitter_rms_ps": reference_jitter / PS,
        },
        "tdc": {
            "offset_rise_ps": offset_rise / PS,
            "offset_fall_ps": offset_fall / PS,
            "noise_rms_ps": decision / PS,
            **tdc_extra,
        },
        "notes": notes,
    }
    return data, printed

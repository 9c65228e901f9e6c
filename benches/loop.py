#!/usr/bin/env python3
# ==============================================================================
# loop.py   closed-loop transistor bench of the Squedge MDLL
# ==============================================================================
import dataclasses
import operator
import os
import re
import resource
import subprocess
import sys
from fractions import Fraction

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The root goes first, so that the package model is found before the model
# bench in benches/.
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import cosim  # noqa: E402
import detect  # noqa: E402
import loop_split  # noqa: E402
from model import controller as model_controller  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import params as model_params  # noqa: E402
from model.plant import Tuning  # noqa: E402
from squedge import measure  # noqa: E402

from squedge.kit import PDK, STDCELLS  # noqa: E402
TOP = os.path.join(ROOT, "top/squedge.spice")

F_REF = 40e6
T_REF = 1 / F_REF
FCW_FRACTIONAL = Fraction(45, 4)
FCW_INTEGER = Fraction(11)
DAC_OFFSET = 12
D0_STEPS = 16
RING_SUPPLY_GAIN = 1.2
KICK_END = 6e-9

# cycle plan of the loop runs
START_CYCLES = 3
LOCK_WINDOW = 32
LOCK_CHANGES = 8
# Injection starts two updates after the start sequence and the lock
# windows three after that, so the first stage's verdict comes at update
# START_CYCLES + 5 + LOCK_WINDOW - 1 at the earliest. The second stage then
# walks the trim with a skip every 4th period, and locked also needs the
# code within 4 LSB over 64 updates. The twin raised the flag 45 to 93
# updates after injection started at tt with presets within 12 LSB, so the
# limit is 100 periods.
FRACTIONAL_LIMIT = 100
HOLD_CYCLES = 8
RESTART_CYCLES = 1
# The integer run's lock window asks for more sign changes than it has
# updates, so the run stays in acquisition with the gear at 1 LSB through
# the trim step, as the model does from the step on.
INTEGER_CHANGES = 255
# The behavioural settling run may take a second lock window.
SETTLE_LIMIT = START_CYCLES + 5 + 2 * LOCK_WINDOW + 4
SETTLE_INTEGER_LIMIT = 40
SPUR_CYCLES = 8
# correction runs: started CORRECTION_LSB below the settled code with the
# gear held at 1 LSB, ended CORRECTION_AFTER periods past the second change
# of the corrected sign, or CORRECTION_LIMIT periods after injection. The
# transistors settle 2 to 2.5 LSB below the behavioural settling run's
# fractional code at ss and ff, so a start 7 below it lies about 4 below
# their own. The integer runs start from the twin's code (corner_runs). The
# mean of the last CORRECTION_TAIL codes must lie CORRECTION_RISE above the
# start, with those updates settled as the spur cycles are, since a code
# still climbing also ends high. The rise has no upper bound, because at ss
# the transistors settle 5.5 LSB above the behavioural code.
CORRECTION_LSB = 7
CORRECTION_RISE = 3
CORRECTION_TAIL = 6
CORRECTION_LIMIT = 28
CORRECTION_AFTER = {"fractional": 8, "integer": SPUR_CYCLES + 1}
# A 1 LSB gear with the loop's delay of a cycle circles the lock code with a
# period of four to six cycles, so settled is two sign changes or more within
# a span of 4 LSB over the spur cycles.
SETTLED_CHANGES = 2
DAC_SPAN = 4
JUMP_GUARD = 1.5e-9
LOOP_STEP = 40e-12
# vreg may move this much between the first and the last reference period
# of a run that started from settled levels
VREG_DRIFT = 1e-3
START_LEVELS = os.path.join(ROOT, "benches", "start_levels")

BUSES = {"b": 4, "d": 9, "c": 4, "f": 7, "mc": 3}
SINGLE = ["swap", "inj_en"]
TOP_PORTS = ("vdd 0 ref_in inj_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8 "
             "c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 swap mc0 mc1 mc2 skip_n t0 t1 t2 t3 t4 t5 "
             "tdc_q divq out")
# Static TDC clock trim of every transistor deck, and its width. skip_n is
# held high, so no period is skipped.
TRIM_CODE = 32
TRIM_BITS = 6


# ------------------------------------------------------------------------------
# Corner and simulator
# ------------------------------------------------------------------------------
class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            sys.exit(f"loop: {missing} is not set; run this bench through signoff")
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.nodesets = {}
        self.cpu_minutes = 0.0
        self.write_spiceinit()

    def write_spiceinit(self):
        with open(os.path.join(PDK, "libs.tech/ngspice/.spiceinit")) as source:
            text = source.read().replace("$PDK_ROOT/$PDK", str(PDK))
        with open(os.path.join(self.folder, ".spiceinit"), "w") as target:
            target.write(text + "\nset num_threads=1\n")

    def simulate(self, name, deck, kind):
        """Run one deck; the first deck of each kind leaves its operating point
        as .nodeset lines for the later ones."""
        return self.simulate_together([(name, deck, kind)])[0]

    def simulate_together(self, runs):
        """Run decks side by side, one ngspice process each, from a list of
        (name, deck, kind); returns (path without suffix, log) for each."""
        decks = [(name, deck.replace("NODESET\n", self.nodesets.get(kind, ""))) for name, deck, kind in runs]
        done = run_decks(self.folder, decks)
        found = []
        for (name, _, kind), (text, minutes, failure) in zip(runs, done):
            self.cpu_minutes += minutes
            if failure:
                sys.exit(f"loop: {failure}")
            if kind not in self.nodesets:
                self.nodesets[kind] = operating_point(text)
            found.append((os.path.join(self.folder, name), text))
        return found


def run_deck(folder, name, deck, marks=()):
    """Write and run one deck in folder; returns its log, its CPU minutes and
    a failure message, empty when ngspice ran clean. marks are further log
    phrases that count as a failure."""
    return run_decks(folder, [(name, deck)], marks)[0]


def run_decks(folder, decks, marks=()):
    """Write and run decks side by side, one ngspice process each; returns
    (log, CPU minutes, failure) for each, in order."""
    started = []
    for name, deck in decks:
        with open(os.path.join(folder, name + ".sp"), "w") as handle:
            handle.write(deck)
        log = os.path.join(folder, name + ".log")
        handle = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        started.append((name, log, handle, process))

    # Each run's own CPU comes from its wait4, since the runs overlap.
    results = []
    for name, log, handle, process in started:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        handle.close()
        minutes = (usage.ru_utime + usage.ru_stime) / 60
        print(f"cpu_{name}_min = {minutes:.2f}")
        with open(log) as source:
            text = source.read()
        bad = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal"))
               or "simulation(s) aborted" in line or any(mark in line for mark in marks)]
        failure = ""
        if process.returncode != 0 or bad:
            failure = f"ngspice failed in {name} (see {log}): {' | '.join(bad[:3])}"
        results.append((text, minutes, failure))
    return results


def operating_point(log):
    """Node voltages of a run's operating point, as .nodeset lines.

    The bias start-up and the LDOs take about a minute of source stepping;
    later decks of the same netlist start their Newton iteration here."""
    lines, inside = [], False
    for line in log.splitlines():
        if line.startswith("Initial Transient Solution"):
            inside = True
            continue
        if not inside:
            continue
        fields = line.split()
        if len(fields) == 2 and "#" not in fields[0] and fields[0] not in ("Node", "----"):
            try:
                lines.append(f".nodeset v({fields[0]})={float(fields[1]):.6g}")
            except ValueError:
                continue
        elif lines and not fields:
            break
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Top and its reduced copies
# ------------------------------------------------------------------------------
def top_without(name, instances, ports):
    """The analog top as a subcircuit called name, less the given instances,
    with the given internal nets brought out as extra ports."""
    with open(TOP) as handle:
        text = handle.read()
    body, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                body.append(line)
            continue
        dropping = bool(line.split()) and line.split()[0] in instances
        if dropping:
            continue
        if line.lower().startswith(".subckt squedge "):
            line = f".subckt {name} " + line.split(None, 2)[2]
        elif line.lower().startswith(".ends"):
            line = f".ends {name}"
        body.append(line)
    text = "\n".join(body) + "\n"
    header = re.search(rf"^\.subckt {name} .*?(?=^[^+])", text, re.MULTILINE | re.DOTALL)
    if header is None:
        sys.exit("loop: top/squedge.spice has no subcircuit squedge")
    extended = header.group(0).rstrip("\n") + "\n+ " + " ".join(ports) + "\n"
    return text.replace(header.group(0), extended)


def level_file(name):
    """Settled start levels of a corner, node (below the top instance x1)
    to volts, from its generated .ic file."""
    path = os.path.join(START_LEVELS, f"{name}.ic")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"loop: no start levels for corner {name}: {error}")
    levels = {}
    for line in text.splitlines():
        if not line.lower().startswith(".ic"):
            continue
        pairs = re.findall(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\S+)", line, re.IGNORECASE)
        if not pairs or len(pairs) != len(line.split()) - 1:
            sys.exit(f"loop: {path}: an .ic line that does not parse: {line}")
        for node, value in pairs:
            parts = node.lower().split(".")
            if parts[0] != "x1" or len(parts) < 2:
                sys.exit(f"loop: {path}: node {node} is outside the top instance x1")
            try:
                levels[".".join(parts[1:])] = float(value)
            except ValueError:
                sys.exit(f"loop: {path}: level {value} of {node} is not a number")
    if "Generated by" not in text or "vreg" not in levels:
        sys.exit(f"loop: {path} is not a generated level file with x1.vreg")
    return levels


def start_levels(corner, dropped=()):
    """.ic lines of the corner's settled start levels, less those of the
    instances and nets that a reduced top leaves out."""
    kept = [f".ic v(x1.{node})={value:.6g}" for node, value in level_file(corner.name).items()
            if node.split(".")[0] not in dropped]
    return "* settled start levels\n" + "\n".join(kept) + "\n"


def deck_head(corner, title, subckt="", ports=TOP_PORTS, cell="squedge", levels=None, trim=TRIM_CODE):
    """Models, cells, the top and its sources; levels is the set of dropped
    instances whose start levels are left out, or None for no start levels.
    trim is the static trim code, or None where the logic or the deck's own
    sources drive t0 to t5 and skip_n."""
    ic = "" if levels is None else start_levels(corner, levels)
    static_trim = "" if trim is None else trim_codes(corner.vdd, trim)
    return f"""* {title}
.include {corner.header}
.include {corner.netlist}
.include {STDCELLS}
.include {TOP}
{subckt}
{ic}* A 1 Gohm shunt gives the divider's dynamic nodes a dc path, which cuts
* the refactoring of the sparse matrix at the fast corner.
.option method=trap trtol=20 rshunt=1e9
vdd   vdd       0 {corner.vdd}
vlog  vdd_logic 0 {corner.vdd}

* reference through a kit buffer, 50 ps edges at the crystal buffer input
vref  ref_src 0 pulse(0 {corner.vdd} 0 50p 50p {T_REF / 2 - 50e-12} {T_REF})
xref  ref_in ref_src vdd_logic 0 sg13g2_buf_2

x1 {ports} {cell}
cout  out   0 100f
xtdcl tdc_q_load tdc_q vdd_logic 0 sg13g2_buf_1
xdivl divq_load  divq  vdd_logic 0 sg13g2_buf_1

* one injection at the first reference edge starts the ring
vkick kick 0 pwl(0 {corner.vdd} {KICK_END:.4e} {corner.vdd} {KICK_END + 50e-12:.4e} 0)

{static_trim}NODESET
"""


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def trim_codes(vdd, code=TRIM_CODE, supply="vdd_logic"):
    """skip_n high and the trim at code, through kit buffers."""
    lines = ["* trim and skip, static", f"v_skip_n s_skip_n 0 {vdd}",
             f"x_skip_n skip_n s_skip_n {supply} 0 sg13g2_buf_1"]
    return "\n".join(lines) + "\n" + trim_sources(vdd, code, supply)


def trim_sources(vdd, code, supply="vdd_logic"):
    """The trim at code from dc sources through kit buffers, which a
    control script may alter."""
    lines = []
    for index, bit in enumerate(bits(code, TRIM_BITS)):
        lines.append(f"v_t{index} s_t{index} 0 {bit * vdd}")
        lines.append(f"x_t{index} t{index} s_t{index} {supply} 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def static_codes(corner, codes):
    """DC code sources through kit buffers; codes maps bus name to value."""
    lines = ["* static codes"]
    for bus, width in BUSES.items():
        for index, bit in enumerate(bits(codes[bus], width)):
            lines.append(f"v_{bus}{index} s_{bus}{index} 0 {bit * corner.vdd}")
            lines.append(f"x_{bus}{index} {bus}{index} s_{bus}{index} vdd_logic 0 sg13g2_buf_1")
    lines.append(f"v_swap s_swap 0 {codes['swap'] * corner.vdd}")
    lines.append("x_swap swap s_swap vdd_logic 0 sg13g2_buf_1")
    lines.append(f"v_inj_en s_inj_en 0 {codes['inj_en'] * corner.vdd}")
    lines.append("x_inj_en inj_en s_inj_en kick vdd_logic 0 sg13g2_or2_1")
    return "\n".join(lines) + "\n"


def stepped_codes(corner, codes, steps, buses=None):
    """Codes that change at the logic's update time, 12.5 ns into each period.

    steps is a list of dicts, one a reference period, of the buses that change;
    buses maps bus name to width, by default every code bus and SINGLE."""
    lines = ["* codes stepped at the logic's update time"]
    edge = 50e-12
    if buses is None:
        buses = dict(BUSES, **{name: 1 for name in SINGLE})
    for bus, width in buses.items():
        values = [codes[bus]] + [step.get(bus, codes[bus]) for step in steps]
        for index in range(width):
            name = f"{bus}{index}" if width > 1 else bus
            level = [((value >> index) & 1) * corner.vdd for value in values]
            points = [f"0 {level[0]}"]
            for period in range(1, len(level)):
                if level[period] != level[period - 1]:
                    time = (period - 1) * T_REF + T_REF / 2
                    points.append(f"{time:.4e} {level[period - 1]} {time + edge:.4e} {level[period]}")
            lines.append(f"v_{name} s_{name} 0 pwl({' '.join(points)})")
            if name == "inj_en":
                lines.append(f"x_{name} {name} s_{name} kick vdd_logic 0 sg13g2_or2_1")
            else:
                lines.append(f"x_{name} {name} s_{name} vdd_logic 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Ring gain near lock
# ------------------------------------------------------------------------------
# The ring deck holds bias, both regulators, dac, ring, multiplexer, pulser,
# tdc, divider and output buffer. The coarse DTC is left out and its output
# held low, so the multiplexer recirculates and the pulser stays idle.
RING_PORTS = TOP_PORTS + " ref_c"
START_PULSE = """* one pulse in place of the coarse DTC's output starts the ring
vstart start 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xstart ref_c start vdd_logic 0 sg13g2_buf_1
"""
SEGMENT = 18e-9
SETTLE = 7e-9


def segmented_control(corner, segments, vectors, output, ends=None, step="40p"):
    """One transient whose codes change while it is stopped, so the operating
    point is solved once for all segments. segments holds one dict of every
    bus a segment, and ends the end time of each (SEGMENT apart by default)."""
    if ends is None:
        ends = [SEGMENT * (index + 1) for index in range(len(segments))]
    lines = [".control", "set wr_singlescale", "set numdgt=12",
             "optran 1 1 1 10n 1u 0"]
    if len(ends) > 1:
        lines.append(f"stop when time > {ends[0]:.5e}")
    lines.append(f"tran {step} {ends[-1]:.5e}")
    for index in range(1, len(segments)):
        for bus, width in BUSES.items():
            old, new = bits(segments[index - 1][bus], width), bits(segments[index][bus], width)
            lines += [f"alter v_{bus}{bit} dc = {new[bit] * corner.vdd}"
                      for bit in range(width) if new[bit] != old[bit]]
        lines.append("delete all")
        if index < len(segments) - 1:
            lines.append(f"stop when time > {ends[index]:.5e}")
        lines.append("resume")
    lines += [f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequencies(corner, tag, segments):
    """Free-running frequency of each segment's band and DAC code."""
    codes = {"b": 0, "d": 0, "c": 0, "f": 0, "mc": 7, "swap": 0, "inj_en": 0}
    codes.update(segments[0])
    full = [dict(codes, **segment) for segment in segments]
    dropped = {"xgate", "xcoarse"}
    subckt = top_without("squedge_ring", dropped, ["ref_c"])
    deck = (deck_head(corner, f"ring frequencies, {tag}", subckt, RING_PORTS, "squedge_ring", dropped)
            + START_PULSE.format(vdd=corner.vdd)
            + static_codes(corner, codes)
            + segmented_control(corner, full, ["v(out)", "v(x1.vreg)"], f"{tag}.txt"))
    base, _ = corner.simulate(tag, deck, "ring")
    waves = measure.read_wrdata(base + ".txt", ["out", "vreg"])
    time, out = waves["out"]
    found, levels = [], []
    for index, segment in enumerate(segments):
        start, stop = index * SEGMENT + SETTLE, (index + 1) * SEGMENT
        window = (time >= start) & (time <= stop)
        levels.append(float(np.mean(waves["vreg"][1][window])))
        edges = measure.crossings(time[window], out[window], levels[-1] / 2, "rise")
        if len(edges) < 2:
            sys.exit(f"loop: the ring does not oscillate at {segment}")
        found.append((len(edges) - 1) / (edges[-1] - edges[0]))

    # The deck starts from the settled levels, so vreg is the regulator's own
    # under the running ring and no frequency is moved to another level.
    corner.vreg = float(np.mean(levels))
    print(f"note: {tag} vreg {' '.join(f'{1e3 * level:.1f}' for level in levels)} mV")
    return found


def find_lock_codes(corner):
    """Band and free-running DAC estimates for 450 and 440 MHz."""
    f_fractional = float(FCW_FRACTIONAL) * F_REF
    f_low, f_high = ring_frequencies(corner, "ring_bands", [{"b": 0, "d": 256}, {"b": 15, "d": 256}])

    # 1/f is linear in the band capacitance. The guess can miss by a band,
    # so a band whose codes 64 to 448 don't reach the target is left for
    # its neighbour.
    period = 1 / f_low + (1 / f_high - 1 / f_low) * np.arange(16) / 15
    band = int(np.argmin(np.abs(1 / period - f_fractional)))
    codes = [64, 256, 448]
    for attempt in range(3):
        freqs = ring_frequencies(corner, f"ring_dac_{attempt}", [{"b": band, "d": code} for code in codes])
        if not np.all(np.diff(freqs) > 0):
            sys.exit(f"loop: frequency is not monotonic in the DAC code at band {band}: {freqs}")
        if freqs[-1] < f_fractional and band > 0:
            band -= 1
        elif freqs[0] > f_fractional and band < 15:
            band += 1
        else:
            break
    if not freqs[0] <= f_fractional <= freqs[-1]:
        sys.exit(f"loop: no band holds {f_fractional / 1e6:.1f} MHz between DAC codes 64 and 448")

    # The integer estimate only sets the difference of the presets, so it
    # may lie past the measured codes, along the end segment. The curve bends
    # (at tt 378 kHz a code below 256 and 190 above), so the estimates follow
    # the segments and not the mean slope, which put the carried code 9 LSB
    # below the integer lock code.
    slope = (freqs[2] - freqs[0]) / (codes[2] - codes[0])
    fractional = float(np.interp(f_fractional, freqs, codes))
    f_integer = float(FCW_INTEGER) * F_REF
    if f_integer < freqs[0]:
        integer = codes[0] - (freqs[0] - f_integer) * (codes[1] - codes[0]) / (freqs[1] - freqs[0])
    else:
        integer = float(np.interp(f_integer, freqs, codes))
    estimates = {FCW_FRACTIONAL: int(round(fractional)),
                 FCW_INTEGER: int(round(min(max(integer, 0), 511)))}
    return band, estimates, slope, (f_low, f_high), (codes, freqs)


# The integer word's lock code is read off a line through two codes either
# side of its estimate, since the curve bends over the DAC range.
LOCAL_SPAN = 8


def local_tuning(corner, band, code):
    """Free-running frequency LOCAL_SPAN codes either side of code."""
    codes = [min(max(code + side * LOCAL_SPAN, 0), 511) for side in (-1, 1)]
    freqs = ring_frequencies(corner, "ring_local", [{"b": band, "d": c} for c in codes])
    if not freqs[1] > freqs[0]:
        sys.exit(f"loop: the ring does not speed up from code {codes[0]} to {codes[1]}: {freqs}")
    return codes, freqs


# ------------------------------------------------------------------------------
# DTC gain
# ------------------------------------------------------------------------------
# The DTC deck holds bias, both regulators, the reference path, pulser and
# tdc. Ring, dac, divider and output buffer are left out; the multiplexer's
# ring side sees only its wire loads, which does not change the DTC's steps.
# Each period is (coarse, fine, trim). The first three give the DTC's steps
# at the decks' static trim, the rest ref_clk over the trim at the fine code
# of integer mode.
DTC_STEPS = [(0, 0, TRIM_CODE), (0, 127, TRIM_CODE), (8, 0, TRIM_CODE),
             (0, D0_STEPS, 0), (0, D0_STEPS, 21), (0, D0_STEPS, 42), (0, D0_STEPS, 63)]
DTC_TAIL = 8e-9


def period_delays(corner, time, reference, delayed, count):
    """Rising edge of delayed less that of reference in each of count periods."""
    ref_edges = measure.crossings(time, reference, corner.vdd / 2, "rise")
    level = (np.max(delayed) + np.min(delayed)) / 2
    delayed_edges = measure.crossings(time, delayed, level, "rise")
    delays = []
    for period in range(count):
        start = period * T_REF
        before = ref_edges[(ref_edges >= start) & (ref_edges < start + T_REF / 2)]
        moved = delayed_edges[(delayed_edges > start) & (delayed_edges < start + T_REF / 2)]
        if len(before) != 1 or len(moved) != 1:
            sys.exit(f"loop: DTC period {period} has {len(before)} reference and {len(moved)} delayed edges")
        delays.append(moved[0] - before[0])
    return np.array(delays)


def dtc_gain(corner):
    """Fine and coarse steps, the delay at code 0, and the step of ref_clk a
    trim code with its largest departure from a line."""
    codes = {"b": 0, "d": 0, "c": 0, "f": 0, "mc": 7, "swap": 0, "inj_en": 1, "t": TRIM_CODE, "skip_n": 1}
    steps = [{"c": coarse, "f": fine, "t": trim} for coarse, fine, trim in DTC_STEPS[1:]]
    # The last period is cut 8 ns after its reference edge, past the longest
    # delay (about 5 ns at ss).
    tstop = (len(DTC_STEPS) - 1) * T_REF + DTC_TAIL
    dropped = {"xring", "xdac", "xdiv", "xout"}
    subckt = top_without("squedge_dtc", dropped, [])
    buses = dict(BUSES, **{name: 1 for name in SINGLE}, t=TRIM_BITS, skip_n=1)
    # The default charge tolerance lets the step grow across whole edges of
    # the coarse line.
    deck = (deck_head(corner, "DTC gain and trim step", subckt, TOP_PORTS, "squedge_dtc", dropped, trim=None)
            .replace(".option method=trap", ".option chgtol=1e-16 method=trap")
            + stepped_codes(corner, codes, steps, buses)
            + control(tstop, ["v(ref_in)", "v(x1.ref_dtc)", "v(x1.ref_clk)"], "dtc.txt"))
    base, _ = corner.simulate("dtc", deck, "dtc")
    waves = measure.read_wrdata(base + ".txt", ["ref_in", "ref_dtc", "ref_clk"])
    time, ref_in = waves["ref_in"]
    delays = period_delays(corner, time, ref_in, waves["ref_dtc"][1], len(DTC_STEPS))
    clocks = period_delays(corner, time, ref_in, waves["ref_clk"][1], len(DTC_STEPS))
    fine_step = (delays[1] - delays[0]) / 127
    coarse_step = (delays[2] - delays[0]) / DTC_STEPS[2][0]
    if fine_step <= 0 or coarse_step <= 0:
        sys.exit(f"loop: DTC steps have the wrong sign: fine {fine_step:.3g} s, coarse {coarse_step:.3g} s")
    trims = [trim for _, _, trim in DTC_STEPS[3:]]
    trim_step, departure = measure.line_step(trims, clocks[3:])
    print(f"note: ref_clk after ref_in {' '.join(f'{1e12 * d:.1f}' for d in clocks[3:])} ps at trim codes "
          f"{' '.join(str(code) for code in trims)}")
    if trim_step <= 0:
        sys.exit(f"loop: a larger trim code does not delay ref_clk: {trim_step * 1e12:.2f} ps a code")
    return fine_step, coarse_step, delays[0], trim_step, departure


def control(tstop, vectors, output):
    return f""".control
set wr_singlescale
set numdgt=12
* The bias start-up and the LDOs defeat gmin stepping; source stepping alone
* finds the operating point.
optran 1 1 1 10n 1u 0
tran 40p {tstop:.4e}
wrdata {output} {' '.join(vectors)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Whole loop with the logic in d_cosim
# ------------------------------------------------------------------------------
WAVES = {"ref_in": "v(ref_in)", "out": "v(out)", "vreg": "v(x1.vreg)", "ring_p": "v(x1.ring_p)",
         "ring_n": "v(x1.ring_n)", "inj_p": "v(x1.inj_p)", "inj_n": "v(x1.inj_n)",
         "trim0": "v(t0)", "trim1": "v(t1)", "trim2": "v(t2)", "trim3": "v(t3)", "trim4": "v(t4)",
         "trim5": "v(t5)",
         "sel": "v(x1.sel)", "alt": "v(alt_src)", "idd": "i(vdd)", "divq": "v(divq)"}


def watch_sign(corner, first, limit, after, changes=1):
    """Control lines that run on period by period from cycle first (an
    expression), reading the corrected sign 20 ns into each period, until
    after periods past its changes-th change or limit periods in all."""
    period = f"{T_REF:.4e}"
    return [
        f"let k = {first}",
        f"let kend = k + {limit}",
        "let last = -1",
        "let seen = 0",
        "let settled = -1",
        "while k lt kend",
        f"  let tsample = k * {period} + 20n",
        "  delete all",
        "  stop when time > $&tsample",
        "  resume",
        f"  let sign = v(l_corr_sign)[length(time) - 1] gt {corner.vdd / 2}",
        "  if (last ge 0) & (sign ne last)",
        "    let seen = seen + 1",
        "  end",
        f"  if (seen ge {changes}) & (settled lt 0)",
        "    let settled = k",
        "  end",
        "  let last = sign",
        f"  if (settled ge 0) & (k ge settled + {after})",
        "    break",
        "  end",
        "  let k = k + 1",
        "end"]


CONTROL_HEAD = [".control", "set wr_singlescale", "set numdgt=12", "optran 1 1 1 10n 1u 0"]
CONTROL_TAIL = ["rusage all", "wrdata {output} {vectors}", ".endc", ".end"]


def control_tail(vectors, output):
    return [line.format(output=output, vectors=" ".join(vectors)) for line in CONTROL_TAIL]


def fractional_control(corner, vectors, output):
    """From the presets until the lock flag rises, then HOLD_CYCLES more
    updates; a run without lock ends at the fractional limit."""
    limit = FRACTIONAL_LIMIT * T_REF
    total = limit + (HOLD_CYCLES + 2) * T_REF
    lines = CONTROL_HEAD + [
        f"stop when v(l_locked) > {0.8 * corner.vdd}", f"stop when time > {limit:.4e}",
        f"tran {LOOP_STEP:.4e} {total:.4e}",
        "let tnow = time[length(time) - 1]",
        f"if tnow lt {limit - 1e-9:.4e}",
        f"  let tend = (floor(tnow / {T_REF:.4e}) + {HOLD_CYCLES + 1}) * {T_REF:.4e} + 20n",
        "  delete all",
        "  stop when time > $&tend",
        "  resume",
        "end"]
    return "\n".join(lines + control_tail(vectors, output)) + "\n"


def correction_control(corner, vectors, output, after):
    """Until after periods past the first change of the corrected sign, or
    CORRECTION_LIMIT periods from the first watched injection."""
    # The first injection follows free running, so the sign is watched from
    # the second.
    first = START_CYCLES + 3
    total = (first + CORRECTION_LIMIT + 1) * T_REF
    lines = CONTROL_HEAD + [f"stop when time > {first * T_REF - 5e-9:.4e}", f"tran {LOOP_STEP:.4e} {total:.4e}"]
    # The first decisions read the phase that the first injections leave and
    # may change sign before the code has moved, so the count of periods
    # starts at the second change.
    lines += watch_sign(corner, first, CORRECTION_LIMIT, after, changes=2)
    return "\n".join(lines + control_tail(vectors, output)) + "\n"


def integer_control(corner, vectors, output, step=None):
    """The integer correction run. With step, a pair of trim codes, a run
    that ends on its signs goes on with the trim moved from the first code
    to the second, seen first by the injection after its spur cycles, for
    AGREE_AFTER + 1 injections."""
    first = START_CYCLES + 3
    total = (first + CORRECTION_LIMIT + AGREE_AFTER + 3) * T_REF
    lines = CONTROL_HEAD + [f"stop when time > {first * T_REF - 5e-9:.4e}", f"tran {LOOP_STEP:.4e} {total:.4e}"]
    lines += watch_sign(corner, first, CORRECTION_LIMIT, CORRECTION_AFTER["integer"], changes=2)
    if step is not None:
        old, new = (bits(code, TRIM_BITS) for code in step)
        # k stays below kend only where the watch ended on the signs
        lines += ["if k lt kend"]
        lines += [f"  alter v_t{index} dc = {new[index] * corner.vdd}"
                  for index in range(TRIM_BITS) if new[index] != old[index]]
        lines += [f"  let tend = (k + {AGREE_AFTER + 1}) * {T_REF:.4e} + {AGREE_TAIL:.4e}",
                  "  delete all",
                  "  stop when time > $&tend",
                  "  resume",
                  "end"]
    return "\n".join(lines + control_tail(vectors, output)) + "\n"


def settle_control(corner, vectors, output):
    """Fractional part from the presets until the lock flag rises (two lock
    windows at most) and HOLD_CYCLES more updates, then SETTLE_INTEGER_LIMIT
    periods of integer mode in the same transient. The integer part has no
    earlier end, because a restart on a misplaced terminal count can follow
    the first changes of the corrected sign."""
    limit = SETTLE_LIMIT * T_REF
    total = limit + (HOLD_CYCLES + 2 + SETTLE_INTEGER_LIMIT) * T_REF
    lines = CONTROL_HEAD + [
        f"stop when v(l_locked) > {0.8 * corner.vdd}", f"stop when time > {limit:.4e}",
        f"tran {LOOP_STEP:.4e} {total:.4e}",
        "let tnow = time[length(time) - 1]",
        f"if tnow lt {limit - 1e-9:.4e}",
        f"  let tswitch = (floor(tnow / {T_REF:.4e}) + {HOLD_CYCLES + 1}) * {T_REF:.4e} + 2n",
        "  delete all",
        "  stop when time > $&tswitch",
        "  resume",
        f"  alter valt dc = {corner.vdd}",
        f"  let tend = tswitch + {SETTLE_INTEGER_LIMIT * T_REF:.4e} + 18n",
        "  delete all",
        "  stop when time > $&tend",
        "  resume",
        "end"]
    return "\n".join(lines + control_tail(vectors, output)) + "\n"


def loop_deck(corner, name, title, band, point, settings, control, alt=None, gear_hold=0,
              subckt="", cell="squedge", levels=frozenset(), compensation=None, bench_trim=None,
              lock_changes=LOCK_CHANGES):
    """The whole loop with the logic in d_cosim; point and alt are (FCW,
    preset DAC code) with alt low and high, control one of the controls above
    without its first two arguments. compensation holds the cosim build's
    skip and trim settings. With bench_trim set the deck drives the trim
    itself from sources at that code, which the control may alter.
    lock_changes sets the sign changes that the lock window needs."""
    fcw, dac = point
    fcw_alt, dac_alt = alt if alt is not None else (None, None)
    # ngspice lowercases the deck, so the logic is named relative to the
    # folder the deck runs in, whose own path may hold capitals
    vvp = cosim.build(os.path.join(corner.folder, name), fcw=fcw, band=band, dac=dac, start=START_CYCLES,
                      window=LOCK_WINDOW, changes=lock_changes, fcw_alt=fcw_alt, dac_alt=dac_alt,
                      restart=RESTART_CYCLES, gear_hold=gear_hold, **settings, **(compensation or {}))
    probes = list(WAVES.values()) + [f"v({node})" for node in cosim.probe_nodes()]
    # The logic drives the trim and skip_n, so the deck's static ones stay out.
    head = deck_head(corner, title, subckt, TOP_PORTS, cell, levels, trim=None)
    logic = cosim.deck_lines(os.path.relpath(vvp, corner.folder), corner.vdd, reset_release=2e-9,
                             leave_out=() if bench_trim is None else ("trim",))
    own = "" if bench_trim is None else "* trim from the bench\n" + trim_sources(corner.vdd, bench_trim)
    return head + logic + own + control(corner, probes, name + ".txt")


def loop_waves(corner, runs):
    """Run loop decks side by side from (name, deck) pairs; returns the waves
    of each."""
    done = corner.simulate_together([(name, deck, name) for name, deck in runs])
    return [measure.read_wrdata(base + ".txt", list(WAVES) + cosim.probe_nodes()) for base, _ in done]


def vreg_drift(corner, waves, run):
    """Whether a run started from settled levels, from vreg over its first
    and its last reference period."""
    time, vreg = waves["vreg"]
    steady, first, last = measure.start_drift(time, vreg, T_REF, VREG_DRIFT)
    print(f"{run}_vreg_start_mv = {first * 1e3:.2f}")
    print(f"{run}_vreg_end_mv = {last * 1e3:.2f}")
    print(f"{run}_vreg_drift_mv = {(last - first) * 1e3:.2f}")
    if not steady:
        print(f"note: vreg moved {(last - first) * 1e3:.2f} mV over the {run} run, so it did not "
              "start from settled levels")
    return steady


def sample_logic(corner, waves):
    """Logic outputs after each update, 20 ns into every whole period."""
    time = waves["ref_in"][0]
    cycles = int(np.floor(time[-1] / T_REF - 0.8))
    samples = (np.arange(cycles) + 0.8) * T_REF
    levels = {name: np.interp(samples, time, waves[name][1]) > corner.vdd / 2
              for name in cosim.probe_nodes()}
    return cosim.decode(levels), cycles


def change_times(corner, waves):
    """Rise of alt and the update that turns injection off for the change,
    or None and the end of the run."""
    time = waves["ref_in"][0]
    switched = measure.crossings(time, waves["alt"][1], corner.vdd / 2, "rise")
    if not switched.size:
        return None, float(time[-1])
    stops = measure.crossings(time, waves["l_inj_en"][1], corner.vdd / 2, "fall")
    stops = stops[stops > switched[0]]
    if not stops.size:
        sys.exit("loop: injection did not stop at the change of operating point")
    return float(switched[0]), float(stops[0])


def injections_between(corner, waves, start, stop):
    """sel pulses that the logic enabled, between two times."""
    time = waves["ref_in"][0]
    vreg = float(np.mean(waves["vreg"][1]))
    pulses = measure.crossings(time, waves["sel"][1], vreg / 2, "rise", min_spacing=T_REF / 2)
    enabled = np.interp(pulses - 1e-9, time, waves["l_inj_en"][1]) > corner.vdd / 2
    return pulses[enabled & (pulses > start) & (pulses < stop)]


def segment(corner, waves, logic, fcw, start, stop, tv):
    """Counts, expected ratios and grid jumps of the injections in [start, stop)."""
    time = waves["ref_in"][0]
    vreg = float(np.mean(waves["vreg"][1]))
    injections = injections_between(corner, waves, start, stop)
    # Rising edges are counted between points of the period that no ring_p
    # edge comes near, found from the edges themselves, because the injected
    # edge's place inside sel moves with the corner. Only the last injections
    # of the run set that point, since during acquisition the edges wander
    # over the whole period.
    rising = measure.crossings(time, waves["ring_p"][1], vreg / 2, "rise")
    both = measure.crossings(time, waves["ring_p"][1], vreg / 2, "both")
    counts = []
    if injections.size > 1:
        offset = measure.quiet_offset(both, injections[-SPUR_CYCLES:], tv)
        counts = measure.edges_per_interval(rising, injections, offset)
    cycles = np.floor(injections / T_REF).astype(int)
    spans = [int(later - earlier) for earlier, later in zip(cycles, cycles[1:])]

    # Expected ratios, aligned on the swap bits that the logic applied. A
    # skipped period has no sel pulse, but the requantizer runs on, so the
    # interval across it spans two of its steps and holds the ratios of
    # both. A period with injection off restarts the requantizer and is no
    # step. The injection in period k follows the update of period k - 1.
    steps = []
    for earlier, later in zip(cycles, list(cycles[1:]) + [None]):
        steps.append(int(earlier))
        if later is None:
            continue
        for k in range(int(earlier) + 1, int(later)):
            if 0 < k <= len(logic["skip_n"]) and logic["inj_en"][k - 1] and not logic["skip_n"][k - 1]:
                steps.append(k)
    swaps = [int(logic["s_applied"][k]) for k in steps if k < len(logic["s_applied"])]
    _, s_model, _, m_model = measure.ratios(fcw, len(steps) + 8)
    shift = next((k for k in range(9) if list(s_model[k:k + len(swaps)]) == swaps), None)
    expected = []
    if shift is not None and swaps:
        places = [steps.index(int(k)) + shift for k in cycles]
        expected = [int(sum(m_model[places[i]:places[i + 1]])) for i in range(len(counts))]

    # A jump needs clean intervals on both sides; during acquisition an
    # interval can hold a wrong count, and that injection is left out.
    out = measure.crossings(time, waves["out"][1], vreg / 2, "rise")
    jumps = {}
    for index in range(1, injections.size - 1):
        try:
            jump = measure.grid_jumps(out, injections[index - 1:index + 2], JUMP_GUARD)[0]
        except ValueError:
            continue
        jumps[int(cycles[index])] = float(jump)
    return {"injections": injections, "cycles": cycles, "counts": [int(c) for c in counts],
            "expected": expected, "spans": spans, "jumps": jumps, "out": out}


def write_trace(path, logic, cycles, jumps):
    with open(path, "w") as handle:
        handle.write("cycle,dac,corrected_sign,locked,swap,time_error_ps\n")
        for cycle in range(cycles):
            error = -jumps.get(cycle, float("nan")) * 1e12
            handle.write(f"{cycle},{logic['dac'][cycle]},{logic['corr_sign'][cycle]},"
                         f"{logic['locked'][cycle]},{logic['s_applied'][cycle]},{error:.2f}\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def fractional_figures(corner, waves, logic, end, tv, prefix=""):
    """Lock verdict of the fractional part, which ends at time end."""
    end_cycle = min(int(np.floor(end / T_REF)), len(logic["dac"]))
    result = segment(corner, waves, logic, FCW_FRACTIONAL, 0, end, tv)
    locked_flag = [int(value) for value in logic["locked"][:end_cycle]]
    swaps = [int(s) for s in logic["s_applied"][:end_cycle]]
    lock_cycle = locked_flag.index(1) if 1 in locked_flag else None
    after = [i for i, cycle in enumerate(result["cycles"][1:]) if lock_cycle is not None and cycle >= lock_cycle]
    hold_from = after[0] if after else len(result["counts"])
    expected = result["expected"] or [0] * len(result["counts"])
    locked, reasons = measure.judge_lock(locked_flag, result["counts"], expected, swaps, hold_from, True)
    if not result["expected"]:
        locked, reasons = 0, ["the applied swap bits do not follow the requantizer's sequence"] + reasons
    held = sum(result["spans"][hold_from:])
    if lock_cycle is not None and held < HOLD_CYCLES:
        locked, reasons = 0, reasons + [f"lock held over {held} periods, fewer than {HOLD_CYCLES}"]
    early = sum(1 for c, m in zip(result["counts"][1:hold_from], expected[1:hold_from]) if c != m)
    print(f"{prefix}injections = {len(result['injections'])}")
    print(f"{prefix}lock_cycle = {-1 if lock_cycle is None else lock_cycle}")
    print(f"{prefix}lock_held_periods = {held if lock_cycle is not None else 0}")
    print(f"{prefix}uninjected_periods = {sum(span - 1 for span in result['spans'])}")
    print(f"{prefix}count_mismatches_before_lock = {early}")
    print(f"{prefix}swap_changes = {sum(1 for a, b in zip(swaps, swaps[1:]) if a != b)}")
    print(f"{prefix}dac_at_switch = {logic['dac'][end_cycle - 1]}")
    for reason in reasons:
        print(f"note: {prefix}{reason}")
    result["locked"] = locked
    result["lock_cycle"] = lock_cycle
    result["dac"] = int(logic["dac"][end_cycle - 1])

    settled = []
    if lock_cycle is not None:
        settled = [result["jumps"][k] for k in range(lock_cycle + 1, end_cycle + 1) if k in result["jumps"]]
    if settled:
        print(f"{prefix}grid_jump_fractional_ps = {np.mean(settled) * 1e12:.1f}")
    if prefix:
        return result
    if lock_cycle is not None and end_cycle - lock_cycle >= 2:
        time, current = waves["idd"]
        power = measure.mean_power_mw(time, -current, np.full_like(time, corner.vdd),
                                      (lock_cycle + 1) * T_REF, end_cycle * T_REF)
        print(f"power_mw = {power:.3f}")
    else:
        print("note: fewer than two locked cycles, so no power figure is given")
    return result


def integer_figures(corner, waves, logic, start, cycles, prefix="", corrected_from=None, steady=None):
    """Integer mode from time start to the update of period cycles, whose
    last SPUR_CYCLES periods give the spur and the static error.
    corrected_from is the code a correction run started from, and steady
    says whether the run started from settled levels. Both figures are
    given only for a run that settled, corrected (where it is a correction
    run) and started settled (where that was checked)."""
    tv = T_REF / float(FCW_INTEGER)
    result = segment(corner, waves, logic, FCW_INTEGER, start, cycles * T_REF, tv)
    first = cycles - SPUR_CYCLES
    signs = [int(s) for s in logic["corr_sign"][first:cycles]]
    changes = sum(1 for a, b in zip(signs, signs[1:]) if a != b)
    spur_counts = [c for c, k in zip(result["counts"], result["cycles"][1:]) if k >= first]
    right = len(spur_counts) >= SPUR_CYCLES - 1 and all(c == 11 for c in spur_counts)
    wrong = sum(1 for c in result["counts"][1:] if c != 11)
    codes = [int(code) for code in logic["dac"][first:cycles]]
    span = max(codes) - min(codes) if codes else DAC_SPAN + 1
    settled = int(first * T_REF > start and changes >= SETTLED_CHANGES and span <= DAC_SPAN and right)
    print(f"{prefix}integer_injections = {len(result['injections'])}")
    print(f"{prefix}integer_sign_changes = {changes}")
    print(f"{prefix}integer_dac_span = {span}")
    print(f"note: {prefix}integer edge counts {' '.join(str(c) for c in result['counts'])}")
    print(f"{prefix}integer_count_mismatches = {wrong}")
    print(f"{prefix}integer_spur_first_cycle = {first}")
    print(f"{prefix}integer_spur_cycles = {SPUR_CYCLES}")
    print(f"{prefix}integer_settled = {settled}")
    print(f"{prefix}dac_integer_final = {logic['dac'][cycles - 1]}")
    result["settled"] = settled
    result["dac"] = int(logic["dac"][cycles - 1])
    checks = {"settled": bool(settled)}
    result["correction_ok"] = None
    if corrected_from is not None:
        # The integer run's tail is its spur cycles. The 3-up-3-down limit
        # cycle of the ff DAC step shows a single sign change in some spans
        # of 6 updates, and two in every span of 8.
        result["correction_ok"] = correction(logic, result, corrected_from, "integer_", end=cycles,
                                             tail=SPUR_CYCLES)
        checks["corrected"] = bool(result["correction_ok"])
    if not prefix:
        checks["started settled"] = steady
    reasons = measure.withheld(checks)
    result["figures_stand"] = not reasons
    if reasons:
        print(f"note: {prefix}integer run: {', '.join(reasons)}, so neither static error nor spur is given")
        return result
    jumps = [result["jumps"][k] for k in range(first, cycles + 1) if k in result["jumps"]]
    if jumps:
        print(f"{prefix}static_error_ps = {np.mean(jumps) * 1e12:.1f}")
    else:
        print(f"note: {prefix}no grid jump over the spur cycles, so no static error is given")
    if prefix:
        return result
    # The spur's edges end where a run without the trim step would have ended.
    out = result["out"]
    edges = out[(out > first * T_REF) & (out < (cycles + 0.8) * T_REF)]
    print(f"ref_spur_dbc = {measure.ref_spur_dbc(edges, F_REF):.2f}")
    return result


def correction(logic, result, start, prefix, end=None, tail=CORRECTION_TAIL):
    """The code's rise from start to the mean of its last tail updates
    before end, which must reach CORRECTION_RISE with those updates
    settled."""
    end = len(logic["dac"]) if end is None else end
    cycles = [int(k) for k in result["cycles"] if k < end]
    if not cycles:
        print(f"note: {prefix}no injection, so no correction is seen")
        print(f"{prefix}correction_ok = 0")
        return 0
    codes = [int(code) for code in logic["dac"][cycles[0]:end]]
    signs = [int(sign) for sign in logic["corr_sign"][cycles[0]:end]]
    if len(codes) < tail:
        print(f"note: {prefix}{len(codes)} updates after the first injection, so no correction is seen")
        print(f"{prefix}correction_ok = 0")
        return 0
    ok, risen, reasons = measure.code_correction(codes, signs, start, CORRECTION_RISE, tail,
                                                 SETTLED_CHANGES, DAC_SPAN)
    _, changes, span = measure.settled_tail(codes[-tail:], signs[-tail:], SETTLED_CHANGES, DAC_SPAN)
    print(f"{prefix}correction_start = {start}")
    print(f"{prefix}correction_rise_lsb = {risen:.2f}")
    print(f"{prefix}correction_tail_sign_changes = {changes}")
    print(f"{prefix}correction_tail_span = {span}")
    print(f"{prefix}correction_ok = {int(ok)}")
    for reason in reasons:
        print(f"note: {prefix}correction: {reason}")
    return int(ok)


# ------------------------------------------------------------------------------
# Detection offset at fixed codes
# ------------------------------------------------------------------------------
# The detection deck (benches/detect.sp, shared with the model bench) holds
# the whole top with the loop's start levels and codes path, in integer mode
# at the free-running code of the integer word. Its DAC code is acquired
# against tdc_q at the reset trim, then fixed while the trim is searched for
# the change of tdc_q; the grid jump at out is read at the trim found, and a
# step of the DAC code gives the injected ring's gain.
# ring_p's edge reaches inj_p through the recirculation gate within this
GATE_LIMIT = 0.5e-9
# ring_p's own edge lies within this of the injected one
ADVANCE_WINDOW = 0.8e-9


def detection_deck(corner, band, code):
    """The detection deck from DAC code code in band."""
    return detect.deck(corner, start_levels(corner, ()), band, code, D0_STEPS)


def decode_trim(corner, waves, times, bus="trim", width=TRIM_BITS):
    """Code on a probed bus (t0 to t5 by default) at each of times."""
    time = waves[f"{bus}0"][0]
    codes = np.zeros(len(times), dtype=int)
    for index in range(width):
        high = np.interp(times, time, waves[f"{bus}{index}"][1]) > corner.vdd / 2
        codes += high.astype(int) << index
    return codes


def injected_edges(corner, waves):
    """sel pulses (rise and fall), inj_p's rising edges and ring_p's edges.
    The injected edge is the last of inj_p's inside its sel pulse, which is
    missing where the ring's own edge passed before sel rose, as it may
    while the ring is captured."""
    time = waves["sel"][0]
    vreg = float(np.mean(waves["vreg"][1]))
    rises = measure.crossings(time, waves["sel"][1], vreg / 2, "rise", min_spacing=T_REF / 2)
    falls = measure.crossings(time, waves["sel"][1], vreg / 2, "fall", min_spacing=T_REF / 2)
    # a pulse cut by the end of the run is left out
    rises = rises[rises < falls[-1]] if falls.size else rises[:0]
    ends = np.array([falls[falls > rise][0] for rise in rises])
    injected = measure.crossings(time, waves["inj_p"][1] - waves["inj_n"][1], 0.0, "rise")
    ring = waves["ring_p"][1] - waves["ring_n"][1]
    return (rises, ends, injected, measure.crossings(time, ring, 0.0, "rise"),
            measure.crossings(time, ring, 0.0, "fall"))


def injected_in(rises, ends, crossings, first):
    """Injected edges of the sel pulses from index first on."""
    try:
        return measure.last_in_windows(crossings, rises[first:], ends[first:])
    except ValueError as error:
        raise CompensationError(f"an injection from the {first + 1}th on left no edge at inj_p: {error}")


def detector_errors(rises, injected, all_injected, ring_rise, ring_fall):
    """Advance of ring_p's own edge on each injected edge, both taken at
    inj_p, and the recirculation gate's delay."""
    # The gate's delay comes from ring_p's edges well clear of the sel pulses.
    clear = [edge for edge in ring_rise
             if np.all(np.abs(edge - rises) > 3e-9) and np.all(np.abs(edge - rises - T_REF) > 3e-9)]
    delays = measure.follow_delays(clear, all_injected, GATE_LIMIT)
    if delays.size < 3:
        raise CompensationError("fewer than three ring_p edges pass the recirculation gate clear of injection")
    gate = float(np.median(delays))
    try:
        advances = measure.edge_advances(ring_rise, ring_fall, injected - gate, np.zeros(injected.size, dtype=int),
                                         ADVANCE_WINDOW)
    except ValueError as error:
        raise CompensationError(f"the ring's own edge is not near an injected one: {error}")
    return advances, gate



class CompensationError(Exception):
    """A failure of the detection deck, the twin's trim or the trim step,
    which leaves the lock and correction runs standing."""

def detection_figures(corner, base, start_code):
    """The detection deck's figures as a dict: DAC code of the search,
    trim code where tdc_q changes there (threshold), trim held after the
    search, grid jump at out and the ring's advance there, and the change
    of the advance a DAC code from the start code."""
    try:
        with open(base + ".log") as handle:
            log = handle.read()
    except OSError as error:
        raise CompensationError(f"the detection deck left no log: {error}")
    try:
        found = detect.figures(corner.vdd, base, log, start_code)
    except ValueError as error:
        raise CompensationError(f"the detection deck could not be read: {error}")
    print(f"note: detect acquisition codes {' '.join(str(code) for _, _, code in found['acquire'])}, "
          f"reads {' '.join('early' if early else 'late' for _, early, _ in found['acquire'])}")
    print(f"note: detect trims {' '.join(str(trim) for _, trim, _ in found['search'])} read "
          f"{' '.join('early' if early else 'late' for _, _, early in found['search'])}")
    print(f"note: detect advances {' '.join(f'{1e12 * a:.1f}' for a in found['advances'])} ps")
    print(f"detect_start_code = {start_code}")
    print(f"detect_dac_code = {found['code']}")
    print(f"detect_trim_threshold = {found['threshold']:.1f}")
    print(f"detect_gate_delay_ps = {found['gate'] * 1e12:.1f}")
    print(f"detect_balance_advance_ps = {found['advance'] * 1e12:.1f}")
    print(f"detect_jump_ps = {found['jump'] * 1e12:.1f}")
    print(f"detect_gain_code = {found['gain_code']}")
    print(f"detect_vreg_mv = {found['vreg'] * 1e3:.1f}")
    return found


# ------------------------------------------------------------------------------
# Loop model
# ------------------------------------------------------------------------------
# The twin runs the compensation from the detection deck's trim code for
# TWIN_CYCLES updates; the trim over the last TWIN_TAIL must stay within
# TWIN_SPAN codes. Without noise every skip lands on the same phase of the
# locked code's four-period dither, since 16 is a multiple of 4, and the
# trim stalled 2 to 3 codes off the code that nulls the offset at tt. A
# seeded decision noise of TWIN_NOISE breaks that alignment.
SKIP_PERIOD = 16
TWIN_CYCLES = 8000
TWIN_TAIL = 2048
TWIN_SPAN = 3
TWIN_NOISE = 1e-12
TWIN_SEED = 1


def model_parameters(corner, band, code, late, gain, ends, dtc, detection, trim_step):
    """Loop model parameters from this bench's own measurements: the
    injected ring's lateness at each injection at a DAC code and its change
    a code (gain, s), the DTC steps, the detection offset at trim code 0
    and the trim step (s). Noise and the TDC's edge offsets are left out,
    because the figures are of noiseless responses.

    The tuning points are those of the injected ring, so the code under
    injection is 0."""
    codes = [code, code + LOCAL_SPAN]
    freqs = [float(FCW_INTEGER) / (T_REF + late - gain * step) for step in (0, LOCAL_SPAN)]
    return loop_parameters(corner, band_points(band, codes, freqs, ends), dtc, detection, trim_step)


def band_points(band, codes, freqs, ends):
    """Tuning points of every band from those measured in the lock band. The
    other bands take its curve scaled to 1/f linear between the band ends."""
    period = 1 / ends[0] + (1 / ends[1] - 1 / ends[0]) * np.arange(16) / 15
    scale = (1 / period) / (1 / period[band])
    return [[b, int(c), float(f * scale[b])] for b in range(16) for c, f in zip(codes, freqs)]


def loop_parameters(corner, points, dtc, detection, trim_step):
    """Noiseless loop model parameters from tuning points, the DTC steps,
    the detection offset at trim code 0 and the trim step (s)."""
    fine, coarse, _ = dtc
    return model_params.from_dict({
        "corner": corner.name, "source": "schematic", "measured": True,
        "f_ref_hz": F_REF, "crystal_floor_dbc_hz": -300.0, "power_mw": 1.0,
        "regulator_settle_us": 0.0,
        "ring": {"tuning_band_dac_hz": points,
                 "injected_offset_lsb": 0.0, "rise_fall_ps": 0.0,
                 "noise_carrier_hz": float(FCW_INTEGER) * F_REF,
                 "phase_noise_dbc_hz": {"off": [[1e4, -300.0], [1e7, -300.0]]}},
        "dtc": {"fine_ps": [k * fine * 1e12 for k in range(128)],
                "coarse_ps": [k * coarse * 1e12 for k in range(16)],
                "swap_offset_ps": 0.0, "ref_jitter_rms_ps": 0.0},
        "tdc": {"offset_rise_ps": 0.0, "offset_fall_ps": 0.0, "noise_rms_ps": 0.0,
                "detection_offset_ps": float(detection * 1e12), "trim_step_ps": float(trim_step * 1e12)},
    })


def settled_trim(params, band, start):
    """Trim code and feed that the twin's compensation settles to in integer
    lock, from trim code start."""
    fcw = float(FCW_INTEGER)
    dac = int(round(Tuning(params.ring).code(band, fcw * F_REF, injected=True)))
    settings = model_loop.registers(params, fcw, preset=True, calibrate=False, band=band, dac=dac,
                                    skip_period=SKIP_PERIOD)
    feed = settings[model_controller.TRIM] & 0xff
    settings[model_controller.TRIM] = start << 8 | feed
    noisy = dataclasses.replace(params, tdc=dataclasses.replace(params.tdc, noise_rms_ps=TWIN_NOISE * 1e12))
    record = model_loop.run(noisy, fcw, TWIN_CYCLES, seed=TWIN_SEED, noise_mode="decision", settings=settings)
    if not np.all(record.locked[-TWIN_TAIL:]):
        raise CompensationError("the twin did not hold lock in integer mode with the compensation on")
    try:
        trim = measure.settled_code(record.trim, TWIN_TAIL, TWIN_SPAN)
    except ValueError as error:
        raise CompensationError(f"the twin's trim did not settle: {error}")
    return trim, feed, dac


# ------------------------------------------------------------------------------
# DTC calibration in the twin
# ------------------------------------------------------------------------------
# The cosim logic holds g, R and o as parameters, because its LMS lives
# outside the core. They come from the twin's own calibration in fractional
# mode on a model of the ring and DTC that this bench has measured by then,
# with GAIN, OFFSET and R at their reset values. Each must span at most its
# CAL_SPAN codes over the last CAL_TAIL updates. The seeded decision noise
# plays the part of the TDC's own, as in the compensation's twin.
#
# At FCW 11.25 u changes by half a half period at every update, so the
# dither never borrows and R keeps its reset value, and g settles where the
# split puts the word of u = 1/2 on half the half period. g settles within a
# few hundred updates of lock, and o wanders by a few codes, so o's span
# catches a rail and not that wander. dtc_twin_dither_updates counts the
# tail's updates that took the dither's split.
CAL_CYCLES = 4000
CAL_TAIL   = 512
CAL_SPAN   = {"g": 8, "r": 1, "o": 10}
CAL_NOISE  = 1e-12
CAL_SEED   = 1


class CalibrationError(Exception):
    """The twin's calibration did not lock, failed or did not settle."""


class LevelTwin(model_controller.Controller):
    """The twin, keeping g, R, o and the dither's split after every update."""

    def __init__(self, registers=None):
        super().__init__(registers)
        self.levels = {"g": [], "r": [], "o": []}
        self.dither = []

    def step(self, tdc_q, divq, divq_rise=None):
        outputs = super().step(tdc_q, divq, divq_rise)
        self.dither.append(self.borrowed)
        self.levels["g"].append(outputs.g)
        self.levels["r"].append(self.r_level + (1 << model_controller.R_BITS - 1) >> model_controller.R_BITS)
        self.levels["o"].append(outputs.o)
        return outputs


def calibration_parameters(corner, band, local, ends, dtc, trim_step):
    """Loop model parameters from the free-running ring near the integer
    code and the DTC steps. The detection offset is not known yet and is
    left at 0."""
    points = band_points(band, local[0], local[1], ends)
    return loop_parameters(corner, points, dtc, 0.0, trim_step)


def settled_levels(levels, tail, spans):
    """Last value of each series of levels (name to one code after each
    update), which must span at most spans[name] codes over its last tail
    updates."""
    tail = operator.index(tail)
    if tail < 1:
        raise ValueError(f"tail {tail} must be at least 1")
    if not levels:
        raise ValueError("no levels")
    final = {}
    for name, series in levels.items():
        if name not in spans:
            raise ValueError(f"{name}: no span given")
        values = np.asarray(series)
        if values.ndim != 1 or values.dtype.kind not in "iu":
            raise ValueError(f"{name}: not one row of whole codes")
        if values.size < tail:
            raise ValueError(f"{name}: {values.size} updates, fewer than the tail of {tail}")
        last = values[-tail:]
        if last.max() - last.min() > spans[name]:
            raise ValueError(f"{name} spans {last.min()} to {last.max()} over the last {tail} updates, "
                             f"more than {spans[name]} codes")
        final[name] = int(values[-1])
    return final


def twin_calibration(params, band, cycles=CAL_CYCLES, tail=CAL_TAIL, spans=CAL_SPAN):
    """g, R and o that the twin's calibration reaches in fractional lock in
    band, the update at which it first locked, the mean of each over the
    tail and the updates of the tail that took the dither's split."""
    fcw = float(FCW_FRACTIONAL)
    dac = int(round(Tuning(params.ring).code(band, fcw * F_REF, injected=True)))
    # The compensation stays off, because the detection offset is not known
    # yet and a trim preset of 0 walks into its rail and raises cal_fail.
    settings = model_loop.registers(params, fcw, preset=True, calibrate=True, band=band, dac=dac,
                                    skip_period=0)
    # Which DTC words reach the dither depends on d0, so the twin takes the
    # deck's d0 with R at reset.
    reset_r = model_controller.RESET_VALUES[model_controller.DTC] & 0x7f00
    settings[model_controller.DTC] = reset_r | D0_STEPS
    noisy = dataclasses.replace(params, tdc=dataclasses.replace(params.tdc, noise_rms_ps=CAL_NOISE * 1e12))
    twins = []

    def make(registers):
        twins.append(LevelTwin(registers))
        return twins[-1]

    record = model_loop.run(noisy, fcw, cycles, seed=CAL_SEED, noise_mode="decision", settings=settings,
                            controller=make)
    failed = np.flatnonzero(record.cal_fail > 0)
    if failed.size:
        raise CalibrationError(f"the twin raised cal_fail at update {failed[0]}")
    first = model_loop.first_lock(record)
    if first is None:
        raise CalibrationError(f"the twin did not lock in {cycles} updates")
    if not np.all(record.locked[-tail:]):
        raise CalibrationError(f"the twin locked at update {first} but did not hold lock over the last {tail} updates")
    try:
        final = settled_levels(twins[0].levels, tail, spans)
    except ValueError as error:
        raise CalibrationError(f"the twin's calibration did not settle: {error}")
    means = {name: float(np.mean(series[-tail:])) for name, series in twins[0].levels.items()}
    return final, first, means, sum(twins[0].dither[-tail:])


# ------------------------------------------------------------------------------
# Model agreement after a trim step
# ------------------------------------------------------------------------------
# The integer correction run drives the trim from bench sources at the
# twin's settled trim, with the gear held at 1 LSB and the skip off. Where
# it ends on its signs, the trim moves by about AGREE_MOVE of ref_clk right
# after the update of its last spur cycle, so the next injection is the
# first whose decision sees the step. That injection's own error was set
# before the step, so the model starts there from the logic's code and trim
# and the transistors' error, and both run AGREE_AFTER injections on.
# AGREE_BEFORE injections before it show the settled balance.
AGREE_BEFORE = 4
AGREE_AFTER = 10
AGREE_MOVE = 100e-12
# the last injected edge and the ring's own edge lie within this of their
# period's start at every corner
AGREE_TAIL = 8e-9


def trim_move(settled, step):
    """Codes for about AGREE_MOVE of ref_clk, up where the range has room."""
    codes = max(1, int(round(AGREE_MOVE / step)))
    top = 2 ** TRIM_BITS - 1
    if settled + codes <= top:
        return settled + codes
    if settled - codes >= 0:
        return settled - codes
    raise CompensationError(f"trim code {settled} has no room for a step of {codes} codes")


def trim_step_period(corner, waves, cycles, trim, moved):
    """Period whose update the trim step follows, or None where the run
    kept its trim."""
    codes = decode_trim(corner, waves, (np.arange(cycles) + 0.6) * T_REF)
    changed = np.flatnonzero(codes != trim)
    if not changed.size:
        return None
    step = int(changed[0])
    if step < 1 or np.any(codes[step:] != moved):
        raise CompensationError(f"the integer run's trim went {' '.join(str(c) for c in codes)}, "
                                f"not once from {trim} to {moved}")
    return step - 1


def agreement_figures(corner, waves, params, band, trim, moved, trim_step, period):
    """The transistors' detector error over the trim step after the update
    of the given period against the model's from the same code, trim and
    error."""
    rises, ends, all_injected, ring_rise, ring_fall = injected_edges(corner, waves)
    enabled = np.interp(rises - 1e-9, waves["ref_in"][0], waves["l_inj_en"][1]) > corner.vdd / 2
    rises, ends = rises[enabled], ends[enabled]
    periods = np.floor(rises / T_REF).astype(int)
    expected = list(range(period + 1 - AGREE_BEFORE, period + 2 + AGREE_AFTER))
    first = int(np.searchsorted(periods, expected[0]))
    if list(periods[first:first + len(expected)]) != expected:
        raise CompensationError(f"the integer run injected in periods {list(periods)}, "
                                f"expected {expected[0]} to {expected[-1]} around the trim step")
    applied = decode_trim(corner, waves, periods[first:first + len(expected)] * T_REF + 1e-9)
    planned = [trim] * AGREE_BEFORE + [moved] * (AGREE_AFTER + 1)
    if list(applied) != planned:
        raise CompensationError(f"the trim at the injections around the step was {list(applied)}, "
                                f"expected {planned}")
    injected = injected_in(rises, ends, all_injected, first)[:len(expected)]
    transistor, gate = detector_errors(rises, injected, all_injected, ring_rise, ring_fall)
    codes = decode_trim(corner, waves, rises[first:first + len(expected)], "l_dac", BUSES["d"])

    # the model from the logic's code and trim and the transistors' error at
    # the step's injection
    code = int(codes[AGREE_BEFORE])
    shift = (moved - trim) * trim_step
    model = -model_loop.step_response(params, float(FCW_INTEGER), band, code, -float(transistor[AGREE_BEFORE]),
                                      AGREE_AFTER + 1, trim=trim, gear_hold=True, detection_step=(0, shift))
    error = measure.trim_step_mismatch_pct(transistor[AGREE_BEFORE:], model, 1, shift)
    model = np.concatenate((np.full(AGREE_BEFORE, np.nan), model))
    print(f"note: agreement transistor advances {' '.join(f'{1e12 * a:.1f}' for a in transistor)} ps")
    print(f"note: agreement model advances {' '.join(f'{1e12 * a:.1f}' for a in model)} ps")
    print(f"note: agreement codes {' '.join(str(c) for c in codes)}")
    print(f"agreement_step_period = {period + 1}")
    print(f"agreement_trim_from = {trim}")
    print(f"agreement_trim_to = {moved}")
    print(f"agreement_step_ps = {shift * 1e12:.1f}")
    print(f"agreement_gate_delay_ps = {gate * 1e12:.1f}")
    print(f"agreement_balance_advance_ps = {np.mean(transistor[:AGREE_BEFORE]) * 1e12:.1f}")
    print(f"agreement_start_code = {code}")
    print(f"model_error_pct = {error:.1f}")
    with open(os.path.join(corner.folder, "agreement_trace.csv"), "w") as handle:
        handle.write("cycle,dac,trim,transistor_advance_ps,model_advance_ps\n")
        for index, injection in enumerate(expected):
            handle.write(f"{injection},{codes[index]},{applied[index]},"
                         f"{transistor[index] * 1e12:.2f},{model[index] * 1e12:.2f}\n")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def behavioural_tuning(corner, band, dtc):
    """Free-running frequency of the behavioural ring at three starve currents."""
    codes = {"b": band, "d": 0, "c": 0, "f": 0, "mc": 7, "swap": 0, "inj_en": 0}
    segments = [dict(codes, d=code) for code in loop_split.CALIBRATION_CODES]
    subckt = loop_split.parameters(corner.vreg / corner.vdd, (0, loop_split.CALIBRATION_GAIN, 0), dtc)
    deck = (deck_head(corner, "behavioural ring frequencies", subckt, TOP_PORTS, "squedge_beh")
            + static_codes(corner, segments[0])
            + segmented_control(corner, segments, ["v(out)"], "beh_ring.txt"))
    base, _ = corner.simulate("beh_ring", loop_split.kit_gates_to_behavioural(deck), "beh_ring")
    time, out = measure.read_wrdata(base + ".txt", ["out"])["out"]
    found = []
    for index in range(len(segments)):
        window = (time >= index * SEGMENT + SETTLE) & (time <= (index + 1) * SEGMENT)
        edges = measure.crossings(time[window], out[window], corner.vreg / 2, "rise")
        if len(edges) < 3:
            sys.exit(f"loop: the behavioural ring does not oscillate in segment {index}")
        found.append((len(edges) - 1) / (edges[-1] - edges[0]))
    currents = [code * loop_split.CALIBRATION_GAIN for code in loop_split.CALIBRATION_CODES]
    return currents, found


def settling_deck(corner, band, presets, settings, tuning, dtc):
    """Fractional lock and integer mode on behavioural blocks fitted to the
    transistor benches at this corner."""
    currents, beh_freqs = behavioural_tuning(corner, band, dtc)
    starve, departure = loop_split.fit_starve(tuning[0], tuning[1], currents, beh_freqs)
    print(f"settle_ring_line_departure_pct = {departure:.2f}")
    print(f"note: settle ring starve current {starve[0]:.3f} + {starve[1]:.5f}*code "
          f"+ {starve[2]:.3e}*code^2 uA")
    subckt = loop_split.parameters(corner.vreg / corner.vdd, starve, dtc)
    deck = loop_deck(corner, "settle", "behavioural loop, FCW 11.25 then 11", band,
                     (FCW_FRACTIONAL, presets[FCW_FRACTIONAL]), settings, settle_control,
                     alt=(FCW_INTEGER, presets[FCW_INTEGER]), subckt=subckt, cell="squedge_beh", levels=None)
    return loop_split.kit_gates_to_behavioural(deck)


def settling_figures(corner, waves, tv):
    """Settled codes of the settling run."""
    logic, cycles = sample_logic(corner, waves)
    switch, end = change_times(corner, waves)
    print(f"settle_cycles = {cycles}")
    fractional = fractional_figures(corner, waves, logic, end, tv, prefix="settle_")
    print(f"settle_locked = {fractional['locked']}")
    codes = {FCW_FRACTIONAL: fractional["dac"], FCW_INTEGER: None, "locked": fractional["locked"]}
    if switch is not None:
        integer = integer_figures(corner, waves, logic, end, cycles, prefix="settle_")
        if integer["settled"]:
            codes[FCW_INTEGER] = int(round(np.mean(logic["dac"][cycles - SPUR_CYCLES:cycles])))
    if codes[FCW_INTEGER] is None:
        print("note: the settling run's integer part did not settle")
    return codes


def split_figures(corner, waves, logic, end, tv, start):
    """Counts and swaps of the fractional correction run over the periods
    from the first change of the corrected sign on, and the code's rise from
    start."""
    result = segment(corner, waves, logic, FCW_FRACTIONAL, 0, end, tv)
    # the run ends 20 ns into a period whose injection has no update yet
    cycles = [int(k) for k in result["cycles"] if k < len(logic["corr_sign"])]
    signs = [int(logic["corr_sign"][k]) for k in cycles]
    # The first injection follows free running, so its decision is left out.
    change = next((cycles[i] for i in range(2, len(cycles)) if signs[i] != signs[i - 1]), None)
    held = [i for i, k in enumerate(cycles[1:]) if change is not None and k > change]
    counts = [result["counts"][i] for i in held]
    expected = [result["expected"][i] for i in held] if result["expected"] else []
    wrong = sum(1 for c, m in zip(counts, expected) if c != m)
    count_ok = int(bool(expected) and len(counts) >= CORRECTION_AFTER["fractional"] - 1 and wrong == 0)
    swaps = [int(logic["s_applied"][k]) for k in cycles if change is not None and k >= change]
    swap_changes = sum(1 for a, b in zip(swaps, swaps[1:]) if a != b)
    print(f"transistor_injections = {len(cycles)}")
    print(f"transistor_first_change_cycle = {-1 if change is None else change}")
    print(f"note: transistor edge counts {' '.join(str(c) for c in result['counts'])}, "
          f"expected {' '.join(str(m) for m in result['expected'])}")
    print(f"transistor_count_mismatches = {wrong}")
    print(f"transistor_count_ok = {count_ok}")
    print(f"transistor_swap_changes = {swap_changes}")
    corrected = correction(logic, result, start, "transistor_")
    held_jumps = [result["jumps"][k] for k in sorted(result["jumps"]) if change is not None and k > change]
    if held_jumps:
        print(f"transistor_grid_jump_ps = {np.mean(held_jumps) * 1e12:.1f}")
    last = int(np.floor(end / T_REF)) - 1
    print(f"transistor_dac_end = {logic['dac'][last]}")

    # power while the code circles its lock code
    if change is not None and last - change >= 2:
        time, current = waves["idd"]
        power = measure.mean_power_mw(time, -current, np.full_like(time, corner.vdd),
                                      (change + 1) * T_REF, (last + 1) * T_REF)
        print(f"power_mw = {power:.3f}")
        print(f"note: power_mw is the mean over periods {change + 1} to {last} of the fractional "
              "correction run, from the first change of the corrected sign on")
    else:
        print("note: fewer than two periods after the first change of sign, so no power figure is given")
    return int(count_ok and swap_changes > 0 and corrected), result


def compensation_figures(corner, band, found, ends, dtc, trim_step):
    """Detection offset, the twin's settled trim, feed and code, and the
    model parameters of the detector, from the detection deck's figures."""
    gain = found["gain"]
    if gain <= 0:
        raise CompensationError(f"the injected ring did not speed up with the DAC code: {gain * 1e12:.2f} ps a code")
    print(f"dac_lsb_injected_ps = {gain * 1e12:.2f}")
    print(f"dac_injection_offset_lsb = {found['code'] - found['jump'] / gain - found['start']:.1f}")
    # The grid jump sets the detection offset of the settled trim, and the
    # ring's own advance that of the detector's error.
    detection = -found["jump"]
    detection_trim0 = detection - found["threshold"] * trim_step
    print(f"detection_offset_ps = {detection * 1e12:.1f}")
    print(f"detection_offset_trim0_ps = {detection_trim0 * 1e12:.1f}")
    params = model_parameters(corner, band, found["code"], detection, gain, ends, dtc, detection_trim0, trim_step)
    trim, feed, twin_code = settled_trim(params, band, found["held"])
    print(f"note: the trim that nulls the detection offset on its line is {-detection_trim0 / trim_step:.1f}")
    print(f"twin_dac_integer = {twin_code}")
    late = -found["advance"]
    detector = model_parameters(corner, band, found["code"], late, gain, ends, dtc,
                                late - found["threshold"] * trim_step, trim_step)
    return trim, feed, twin_code, detector


def corner_runs(corner, band, presets, settings, tv, tuning, local, ends, dtc, trim_step):
    """The settling run beside the detection deck, the twin's settled trim,
    then the transistor runs side by side: the fractional correction from
    the settled code (or, with LOOP_FULL=1, fractional lock from the
    presets), and the integer correction with the trim step after it."""
    # The detection deck runs at the free-running code of the integer word.
    slope = (local[1][1] - local[1][0]) / (local[0][1] - local[0][0])
    detect_code = int(round(local[0][0] + (float(FCW_INTEGER) * F_REF - local[1][0]) / slope))
    runs = [("settle", settling_deck(corner, band, presets, settings, tuning, dtc), "settle"),
            ("detect", detection_deck(corner, band, detect_code), "detect")]
    (settle_base, _), (detect_base, _) = corner.simulate_together(runs)
    settle_waves = measure.read_wrdata(settle_base + ".txt", list(WAVES) + cosim.probe_nodes())
    settled = settling_figures(corner, settle_waves, tv)

    # detection offset and the settled trim
    try:
        found = detection_figures(corner, detect_base, detect_code)
        trim, feed, twin_code, detector = compensation_figures(corner, band, found, ends, dtc, trim_step)
        moved = trim_move(trim, trim_step)
        print(f"trim_settled = {trim}")
    except (CompensationError, ValueError) as error:
        # The integer runs then start uncompensated from the settling run's
        # code and the logic's reset trim, and no trim step is run, so
        # static_error_ps and ref_spur_dbc are those of an uncompensated loop
        # and model_error_pct is not given.
        print(f"note: no settled trim ({error}); the integer run starts at the reset trim "
              f"{model_controller.TRIM_RESET >> 8} from the settling run's code, and the trim step is not run")
        if settled[FCW_INTEGER] is None:
            sys.exit("loop: the settling run gives no integer code, so the integer run can't start")
        trim, feed, twin_code, detector, moved = (model_controller.TRIM_RESET >> 8,
                                                  model_controller.TRIM_RESET & 0xff,
                                                  settled[FCW_INTEGER], None, None)
    print(f"integer_trim = {trim}")
    print(f"trim_feed = {feed}")

    # The integer runs start from the twin's code. The behavioural settling
    # run carries neither the trim nor the injected ring's measured offset,
    # and its integer code lay 11 LSB below the twin's at tt (252 against
    # 263), so the correction run took 20 periods to its code.
    integer_code = twin_code
    integer_start = integer_code - CORRECTION_LSB
    fractional_start = settled[FCW_FRACTIONAL] - CORRECTION_LSB
    print(f"integer_start_code = {integer_start}")
    held_trim = {"trim_preset": trim, "trim_feed": feed}
    whole = loop_split.split_reason(corner.name) is None
    runs = []
    if whole:
        runs.append(("loop", loop_deck(corner, "loop", "transistor loop, FCW 11.25 from the presets", band,
                                       (FCW_FRACTIONAL, presets[FCW_FRACTIONAL]), settings, fractional_control,
                                       compensation=dict(held_trim, skip_period=SKIP_PERIOD))))
    else:
        print(f"transistor_start_code = {fractional_start}")
        runs.append(("loop", loop_deck(corner, "loop", "transistor loop, FCW 11.25 below the settled code",
                                       band, (FCW_FRACTIONAL, fractional_start), settings,
                                       lambda c, v, o: correction_control(c, v, o, CORRECTION_AFTER["fractional"]),
                                       gear_hold=1, compensation=held_trim)))
    # The integer run's trim comes from bench sources, which step it after
    # the spur cycles for the model's agreement. The skip stays off, so the
    # logic's own trim is a constant that nothing in the logic reads back,
    # and the product's logic and its wrapper stay as they are.
    step = None if moved is None else (trim, moved)
    runs.append(("integer", loop_deck(corner, "integer", "transistor loop, FCW 11 below the settled code", band,
                                      (FCW_INTEGER, integer_start), settings,
                                      lambda c, v, o: integer_control(c, v, o, step),
                                      gear_hold=1, compensation=held_trim, bench_trim=trim,
                                      lock_changes=INTEGER_CHANGES)))
    fractional_waves, integer_waves = loop_waves(corner, runs)

    # fractional run
    logic, cycles = sample_logic(corner, fractional_waves)
    end = float(fractional_waves["ref_in"][0][-1])
    print(f"cycles = {cycles}")
    steady = vreg_drift(corner, fractional_waves, "loop")
    if whole:
        result = fractional_figures(corner, fractional_waves, logic, end, tv)
        locked = result["locked"]
    else:
        transistor_ok, result = split_figures(corner, fractional_waves, logic, end, tv, fractional_start)
        locked = int(bool(settled["locked"]) and bool(transistor_ok))
    reasons = measure.withheld({"started settled": steady})
    if reasons:
        print(f"note: fractional run: {', '.join(reasons)}, so no lock verdict is given")
    else:
        print(f"locked = {locked}")
    write_trace(os.path.join(corner.folder, "lock_trace.csv"), logic, cycles, result["jumps"])

    # integer run, up to the trim step where it had one
    logic, cycles = sample_logic(corner, integer_waves)
    steady = vreg_drift(corner, integer_waves, "integer")
    period = None
    if step is not None:
        try:
            period = trim_step_period(corner, integer_waves, cycles, trim, moved)
        except CompensationError as error:
            sys.exit(f"loop: {error}")
    spur_end = cycles if period is None else period
    print(f"integer_cycles = {spur_end}")
    result = integer_figures(corner, integer_waves, logic, 0.0, spur_end, corrected_from=integer_start,
                             steady=steady)
    write_trace(os.path.join(corner.folder, "integer_trace.csv"), logic, cycles, result["jumps"])

    # trim step
    if step is None:
        print("note: no model_error_pct, because no trim settled")
    elif period is None:
        print("note: no model_error_pct, because the integer run ended at its limit and its trim did not step")
    elif not result["figures_stand"]:
        print("note: no model_error_pct, because the integer run's figures do not stand")
    else:
        try:
            agreement_figures(corner, integer_waves, detector, band, trim, moved, trim_step, period)
        except (CompensationError, ValueError) as error:
            print(f"note: no model_error_pct, because the trim step could not be read: {error}")


def main():
    corner = Corner()

    # static figures on the small decks
    band, estimates, slope, (f_low, f_high), tuning = find_lock_codes(corner)
    print(f"band = {band}")
    print(f"ring_band0_mhz = {f_low / 1e6:.2f}")
    print(f"ring_band15_mhz = {f_high / 1e6:.2f}")
    print(f"dac_gain_khz = {slope / 1e3:.2f}")
    print(f"dac_estimate_fractional = {estimates[FCW_FRACTIONAL]}")
    print(f"dac_estimate_integer = {estimates[FCW_INTEGER]}")
    local = local_tuning(corner, band, estimates[FCW_INTEGER])
    local_slope = (local[1][1] - local[1][0]) / (local[0][1] - local[0][0])
    print(f"ring_vreg_mv = {corner.vreg * 1e3:.1f}")
    print(f"dac_gain_integer_khz = {local_slope / 1e3:.2f}")
    print(f"dac_lsb_integer_ps = {local_slope / (float(FCW_INTEGER) * F_REF) * T_REF * 1e12:.2f}")

    fine_step, coarse_step, delay0, trim_step, departure = dtc_gain(corner)
    tv = T_REF / float(FCW_FRACTIONAL)
    print(f"dtc_fine_step_ps = {fine_step * 1e12:.3f}")
    print(f"dtc_coarse_step_ps = {coarse_step * 1e12:.2f}")
    print(f"dtc_delay0_ns = {delay0 * 1e9:.3f}")
    print(f"dtc_ratio_deck = {coarse_step / fine_step:.2f}")
    print(f"dtc_g_deck = {tv / 2 / fine_step:.1f}")
    print(f"trim_step_ps = {trim_step * 1e12:.3f}")
    print(f"trim_line_departure_ps = {departure * 1e12:.2f}")

    # g, R and o from the twin's own calibration
    dtc = (fine_step, coarse_step, delay0)
    params = calibration_parameters(corner, band, local, (f_low, f_high), dtc, trim_step)
    try:
        calibrated, first, means, dithered = twin_calibration(params, band)
    except CalibrationError as error:
        sys.exit(f"loop: {error}")
    settings = {"g": calibrated["g"], "r": calibrated["r"], "o": calibrated["o"], "d0": D0_STEPS}
    print(f"dtc_twin_lock_update = {first}")
    print(f"dtc_twin_dither_updates = {dithered}")
    print(f"dtc_g = {settings['g']}")
    print(f"dtc_r = {settings['r']}")
    print(f"dtc_o = {settings['o']}")
    print(f"note: the twin's g, R and o average {means['g']:.2f}, {means['r']:.2f} and {means['o']:.2f} "
          f"over its last {CAL_TAIL} updates")

    # Fractional from 12 LSB below the free-running estimate. The logic
    # carries its code into integer mode, moved by the difference of the two
    # presets, so both sit 12 LSB below their estimates.
    presets = {fcw: code - DAC_OFFSET for fcw, code in estimates.items()}
    print(f"dac_preset_fractional = {presets[FCW_FRACTIONAL]}")
    print(f"dac_preset_integer = {presets[FCW_INTEGER]}")

    reason = loop_split.split_reason(corner.name)
    print(f"split = {0 if reason is None else 1}")
    if reason is not None:
        print(f"note: split run at {corner.name}: {reason}")
    corner_runs(corner, band, presets, settings, tv, tuning, local, (f_low, f_high), dtc, trim_step)

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_min = {corner.cpu_minutes + (own.ru_utime + own.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# loop.py   closed-loop transistor bench of the Squedge MDLL
# ==============================================================================
import os
import resource
import shutil
import subprocess
import sys
from fractions import Fraction

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cosim  # noqa: E402
from squedge import measure  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(PDK, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
TOP = os.path.join(ROOT, "top/squedge.spice")

F_REF = 40e6
T_REF = 1 / F_REF
FCW_FRACTIONAL = Fraction(45, 4)
FCW_INTEGER = Fraction(11)
DAC_OFFSET = 12
START_CYCLES = 8
FRACTIONAL_CYCLES = START_CYCLES + 40
INTEGER_CYCLES = START_CYCLES + 18
SPUR_CYCLES = 16
LOCK_WINDOW = 16
LOCK_CHANGES = 4
D0_STEPS = 16
RING_SUPPLY_GAIN = 1.2
KICK_END = 6e-9

BUSES = {"b": 4, "d": 9, "c": 4, "f": 7, "mc": 3}
SINGLE = ["swap", "inj_en"]
TOP_PORTS = ("vdd 0 ref_in inj_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8 "
             "c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 swap mc0 mc1 mc2 tdc_q divq out")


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
        self.nodeset = ""
        self.write_spiceinit()

    def write_spiceinit(self):
        with open(os.path.join(PDK, "libs.tech/ngspice/.spiceinit")) as source:
            text = source.read().replace("$PDK_ROOT/$PDK", PDK)
        with open(os.path.join(self.folder, ".spiceinit"), "w") as target:
            target.write(text + "\nset num_threads=1\n")

    def simulate(self, name, deck):
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        log = os.path.join(self.folder, name + ".log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                  stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
        print(f"cpu_{name}_min = {minutes:.2f}")
        with open(log) as handle:
            text = handle.read()
        bad = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
        if done.returncode != 0 or bad:
            sys.exit(f"loop: ngspice failed in {name} (see {log}): {' | '.join(bad[:3])}")
        if not self.nodeset:
            self.nodeset = operating_point(text)
        return os.path.join(self.folder, name)


def operating_point(log):
    """Node voltages of the first run's operating point, as .nodeset lines.

    The bias start-up and the LDOs take about a minute of source stepping;
    later decks start their Newton iteration from this solution instead."""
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
# Deck pieces
# ------------------------------------------------------------------------------
def deck_head(corner, title):
    return f"""* {title}
.include {corner.header}
.include {corner.netlist}
.include {STDCELLS}
.include {TOP}
.option method=trap trtol=20
vdd   vdd       0 {corner.vdd}
vlog  vdd_logic 0 {corner.vdd}

* reference through a kit buffer, 50 ps edges at the crystal buffer input
vref  ref_src 0 pulse(0 {corner.vdd} 0 50p 50p {T_REF / 2 - 50e-12} {T_REF})
xref  ref_in ref_src vdd_logic 0 sg13g2_buf_2

x1 {TOP_PORTS} squedge
cout  out   0 100f
xtdcl tdc_q_load tdc_q vdd_logic 0 sg13g2_buf_1
xdivl divq_load  divq  vdd_logic 0 sg13g2_buf_1

* one injection at the first reference edge starts the ring
vkick kick 0 pwl(0 {corner.vdd} {KICK_END:.4e} {corner.vdd} {KICK_END + 50e-12:.4e} 0)
""" + corner.nodeset


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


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


def stepped_codes(corner, codes, steps):
    """Codes that change at the logic's update time, 12.5 ns into each period.

    steps is a list of dicts, one a reference period, of the buses that change."""
    lines = ["* codes stepped at the logic's update time"]
    edge = 50e-12
    for bus, width in list(BUSES.items()) + [(name, 1) for name in SINGLE]:
        values = [codes[bus]] + [step.get(bus, codes[bus]) for step in steps]
        for index in range(width):
            name = f"{bus}{index}" if bus in BUSES else bus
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
# Ring gain near lock
# ------------------------------------------------------------------------------
SEGMENT = 18e-9
SETTLE = 7e-9


def segmented_control(corner, segments, vectors, output):
    """One transient whose codes change while it is stopped, so the operating
    point is solved once for all segments."""
    lines = [".control", "set wr_singlescale", "set numdgt=12",
             "optran 1 1 1 10n 1u 0",
             f"stop when time > {SEGMENT:.4e}",
             f"tran 40p {SEGMENT * len(segments):.4e}"]
    for index in range(1, len(segments)):
        for bus, width in BUSES.items():
            old, new = bits(segments[index - 1][bus], width), bits(segments[index][bus], width)
            lines += [f"alter v_{bus}{bit} dc = {new[bit] * corner.vdd}"
                      for bit in range(width) if new[bit] != old[bit]]
        lines.append("delete all")
        if index < len(segments) - 1:
            lines.append(f"stop when time > {SEGMENT * (index + 1):.4e}")
        lines.append("resume")
    lines += [f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequencies(corner, tag, segments):
    """Free-running frequency of each segment's band and DAC code."""
    codes = {"b": 0, "d": 0, "c": 0, "f": 0, "mc": 7, "swap": 0, "inj_en": 0}
    codes.update(segments[0])
    full = [dict(codes, **segment) for segment in segments]
    deck = (deck_head(corner, f"ring frequencies, {tag}")
            + static_codes(corner, codes)
            + segmented_control(corner, full, ["v(out)", "v(x1.vreg)"], f"{tag}.txt"))
    base = corner.simulate(tag, deck)
    waves = measure.read_wrdata(base + ".txt", ["out", "vreg"])
    time, out = waves["out"]
    settled = float(waves["vreg"][1][0])
    found = []
    for index, segment in enumerate(segments):
        start, stop = index * SEGMENT + SETTLE, (index + 1) * SEGMENT
        window = (time >= start) & (time <= stop)
        vreg = float(np.mean(waves["vreg"][1][window]))
        edges = measure.crossings(time[window], out[window], vreg / 2, "rise")
        if len(edges) < 3:
            sys.exit(f"loop: the ring does not oscillate at {segment}")

        # vreg is still recovering from the ring's start, so the frequency is
        # moved to the regulated level of the operating point
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        found.append(frequency * (1 + RING_SUPPLY_GAIN * (settled - vreg) / vreg))
    return found


def find_lock_codes(corner):
    """Band and DAC codes for 450 and 440 MHz from two segmented runs."""
    f_low, f_high = ring_frequencies(corner, "ring_bands", [{"b": 0, "d": 256}, {"b": 15, "d": 256}])
    targets = {FCW_FRACTIONAL: float(FCW_FRACTIONAL) * F_REF, FCW_INTEGER: float(FCW_INTEGER) * F_REF}
    target = sum(targets.values()) / 2

    # 1/f is linear in the band capacitance
    period = 1 / f_low + (1 / f_high - 1 / f_low) * np.arange(16) / 15
    band = int(np.argmin(np.abs(1 / period - target)))
    codes = [128, 256, 384]
    freqs = ring_frequencies(corner, "ring_dac", [{"b": band, "d": code} for code in codes])
    if not np.all(np.diff(freqs) > 0):
        sys.exit(f"loop: frequency is not monotonic in the DAC code at band {band}: {freqs}")

    locks = {}
    for fcw, frequency in targets.items():
        if not freqs[0] <= frequency <= freqs[-1]:
            sys.exit(f"loop: {frequency / 1e6:.1f} MHz lies outside DAC codes 128 to 384 of band {band}")
        locks[fcw] = int(round(np.interp(frequency, freqs, codes)))
    slope = (freqs[2] - freqs[0]) / (codes[2] - codes[0])
    return band, locks, slope, (f_low, f_high)


# ------------------------------------------------------------------------------
# DTC gain
# ------------------------------------------------------------------------------
DTC_STEPS = [(0, 0), (0, 127), (8, 0)]


def dtc_gain(corner, band, dac):
    codes = {"b": band, "d": dac, "c": 0, "f": 0, "mc": 7, "swap": 0, "inj_en": 1}
    steps = [{"c": coarse, "f": fine} for coarse, fine in DTC_STEPS[1:]]
    tstop = len(DTC_STEPS) * T_REF
    deck = (deck_head(corner, "DTC gain")
            + stepped_codes(corner, codes, steps)
            + control(tstop, ["v(ref_in)", "v(x1.ref_clk)", "v(x1.vdtc)"], "dtc.txt"))
    base = corner.simulate("dtc", deck)
    waves = measure.read_wrdata(base + ".txt", ["ref_in", "ref_clk", "vdtc"])
    time, ref_in = waves["ref_in"]
    ref_edges = measure.crossings(time, ref_in, corner.vdd / 2, "rise")
    clock = waves["ref_clk"][1]
    level = (np.max(clock) + np.min(clock)) / 2
    clock_edges = measure.crossings(time, clock, level, "rise")
    delays = []
    for period in range(len(DTC_STEPS)):
        start = period * T_REF
        reference = ref_edges[(ref_edges >= start) & (ref_edges < start + T_REF / 2)]
        clocked = clock_edges[(clock_edges > start) & (clock_edges < start + T_REF / 2)]
        if len(reference) != 1 or len(clocked) != 1:
            sys.exit(f"loop: DTC period {period} has {len(reference)} reference and {len(clocked)} clock edges")
        delays.append(clocked[0] - reference[0])
    delays = np.array(delays)
    fine_step = (delays[1] - delays[0]) / 127
    coarse = np.array([step[0] for step in DTC_STEPS])
    mask = np.array([step[1] == 0 for step in DTC_STEPS])
    coarse_step = np.polyfit(coarse[mask], delays[mask], 1)[0]
    if fine_step <= 0 or coarse_step <= 0:
        sys.exit(f"loop: DTC steps have the wrong sign: fine {fine_step:.3g} s, coarse {coarse_step:.3g} s")
    return fine_step, coarse_step, delays[0]


# ------------------------------------------------------------------------------
# Whole loop with the logic in d_cosim
# ------------------------------------------------------------------------------
WAVES = {"ref_in": "v(ref_in)", "out": "v(out)", "vreg": "v(x1.vreg)", "ring_p": "v(x1.ring_p)",
         "sel": "v(x1.sel)", "ref_clk": "v(x1.ref_clk)", "idd": "i(vdd)"}


def loop_run(corner, tag, fcw, band, dac_preset, settings, cycles):
    vvp = cosim.build(os.path.join(corner.folder, tag), fcw=fcw, band=band, dac=dac_preset,
                      start=START_CYCLES, window=LOCK_WINDOW, changes=LOCK_CHANGES, **settings)
    probes = list(WAVES.values()) + [f"v({name})" for name in cosim.probe_nodes()]
    deck = (deck_head(corner, f"transistor loop, FCW {float(fcw)}")
            + cosim.deck_lines(vvp, corner.vdd, reset_release=2e-9)
            + control(cycles * T_REF, probes, f"{tag}.txt"))
    base = corner.simulate(tag, deck)
    return measure.read_wrdata(base + ".txt", list(WAVES) + cosim.probe_nodes())


def analyse(corner, waves, fcw, cycles):
    """Per-cycle logic outputs, ring edge counts between injections and time errors."""
    time = waves["ref_in"][0]

    # logic outputs after each update, 20 ns into the period
    samples = (np.arange(cycles) + 0.8) * T_REF
    bits = {name: np.interp(samples, time, waves[name][1]) > corner.vdd / 2 for name in cosim.probe_nodes()}
    logic = cosim.decode(bits)

    # injections and the ring's rising edges at stage 5
    vreg = float(np.mean(waves["vreg"][1]))
    injections = measure.crossings(time, waves["sel"][1], vreg / 2, "rise", min_spacing=T_REF / 2)

    # only injections that the logic enabled; the start-up kick is the bench's
    enabled = np.interp(injections - 1e-9, time, waves["l_inj_en"][1]) > corner.vdd / 2
    injections = injections[enabled & (injections < cycles * T_REF)]
    rising = measure.crossings(time, waves["ring_p"][1], vreg / 2, "rise")
    both = measure.crossings(time, waves["ring_p"][1], vreg / 2, "both")
    tv = T_REF / float(fcw)
    counts = measure.edges_per_interval(rising, injections, tv / 4)
    injected_cycle = np.floor(injections / T_REF).astype(int)
    swaps = [int(logic["s_applied"][k]) for k in injected_cycle]

    # expected ratios, aligned on the swap bits the logic applied
    _, s_model, _, m_model = measure.ratios(fcw, len(injections) + 8)
    shift = next((k for k in range(9) if list(s_model[k:k + len(swaps)]) == swaps), None)
    expected = [] if shift is None else [int(m) for m in m_model[shift:shift + len(counts)]]

    # time error of the ring's own edge against the injected reference
    clock = waves["ref_clk"][1]
    clock_edges = measure.crossings(time, clock, (np.max(clock) + np.min(clock)) / 2, "rise")
    errors = {int(np.floor(edge / T_REF)): float(both[np.argmin(np.abs(both - edge))] - edge)
              for edge in clock_edges}
    return {"logic": logic, "injections": injections, "injected_cycle": injected_cycle,
            "counts": [int(c) for c in counts], "expected": expected, "errors": errors, "vreg": vreg}


def write_trace(path, logic, cycles, errors):
    with open(path, "w") as handle:
        handle.write("cycle,dac,corrected_sign,locked,swap,time_error_ps\n")
        for cycle in range(cycles):
            error = errors.get(cycle, float("nan")) * 1e12
            handle.write(f"{cycle},{logic['dac'][cycle]},{logic['corr_sign'][cycle]},"
                         f"{logic['locked'][cycle]},{logic['s_applied'][cycle]},{error:.2f}\n")


def lock_verdict(result, need_swap):
    logic = result["logic"]
    locked_flag = [int(value) for value in logic["locked"]]
    lock_cycle = locked_flag.index(1) if 1 in locked_flag else None
    after = [i for i, cycle in enumerate(result["injected_cycle"][1:]) if lock_cycle is not None and cycle >= lock_cycle]
    hold_from = after[0] if after else len(result["counts"])
    expected = result["expected"] or [0] * len(result["counts"])
    verdict, reasons = measure.judge_lock(locked_flag, result["counts"], expected,
                                          [int(s) for s in logic["s_applied"]], hold_from, need_swap)
    if not result["expected"]:
        verdict, reasons = 0, ["the applied swap bits do not follow the requantizer's sequence"] + reasons
    early = sum(1 for c, m in zip(result["counts"][1:hold_from], expected[1:hold_from]) if c != m)
    return verdict, reasons, lock_cycle, early


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Corner()

    band, locks, slope, (f_low, f_high) = find_lock_codes(corner)
    print(f"band = {band}")
    print(f"ring_band0_mhz = {f_low / 1e6:.2f}")
    print(f"ring_band15_mhz = {f_high / 1e6:.2f}")
    print(f"dac_gain_khz = {slope / 1e3:.2f}")
    print(f"dac_lock_fractional = {locks[FCW_FRACTIONAL]}")
    print(f"dac_lock_integer = {locks[FCW_INTEGER]}")

    fine_step, coarse_step, delay0 = dtc_gain(corner, band, locks[FCW_FRACTIONAL])
    tv = T_REF / float(FCW_FRACTIONAL)
    settings = {"g": int(round(tv / 2 / fine_step)), "o": 0, "d0": D0_STEPS,
                "r": int(round(coarse_step / fine_step))}
    print(f"dtc_fine_step_ps = {fine_step * 1e12:.3f}")
    print(f"dtc_coarse_step_ps = {coarse_step * 1e12:.2f}")
    print(f"dtc_delay0_ns = {delay0 * 1e9:.3f}")
    print(f"dtc_g = {settings['g']}")
    print(f"dtc_r = {settings['r']}")

    # fractional: preset codes off lock, the ring free-running until injection starts
    preset = locks[FCW_FRACTIONAL] - DAC_OFFSET
    waves = loop_run(corner, "fractional", FCW_FRACTIONAL, band, preset, settings, FRACTIONAL_CYCLES)
    result = analyse(corner, waves, FCW_FRACTIONAL, FRACTIONAL_CYCLES)
    locked, reasons, lock_cycle, early = lock_verdict(result, need_swap=True)
    write_trace(os.path.join(corner.folder, "lock_trace.csv"), result["logic"], FRACTIONAL_CYCLES, result["errors"])
    swaps = [int(s) for s in result["logic"]["s_applied"]]
    print(f"dac_preset = {preset}")
    print(f"injections = {len(result['injections'])}")
    print(f"lock_cycle = {-1 if lock_cycle is None else lock_cycle}")
    print(f"count_mismatches_before_lock = {early}")
    print(f"swap_changes = {sum(1 for a, b in zip(swaps, swaps[1:]) if a != b)}")
    print(f"dac_final = {result['logic']['dac'][-1]}")
    for reason in reasons:
        print(f"note: {reason}")
    print(f"locked = {locked}")
    time, current = waves["idd"]
    power = measure.mean_power_mw(time, -current, np.full_like(time, corner.vdd),
                                  (FRACTIONAL_CYCLES - SPUR_CYCLES) * T_REF, time[-1])
    print(f"power_mw = {power:.3f}")

    # integer: started at the lock code that the fractional run settled to,
    # moved by the ring gain to 440 MHz
    settled = int(round(float(np.mean(result["logic"]["dac"][-8:]))))
    start = settled - int(round((FCW_FRACTIONAL - FCW_INTEGER) * F_REF / slope))
    print(f"dac_settled_fractional = {settled}")
    print(f"preset_offset = {settled - preset}")
    print(f"dac_start_integer = {start}")
    waves = loop_run(corner, "integer", FCW_INTEGER, band, start, settings, INTEGER_CYCLES)
    try:
        spur_figures(corner, waves)
    except (ValueError, IndexError) as error:
        print(f"note: the integer run gives no spur figure: {error}")


def spur_figures(corner, waves):
    result = analyse(corner, waves, FCW_INTEGER, INTEGER_CYCLES)
    integer_locked, _, _, _ = lock_verdict(result, need_swap=False)
    print(f"integer_locked = {integer_locked}")
    signs = [int(s) for s in result["logic"]["corr_sign"][INTEGER_CYCLES - SPUR_CYCLES:]]
    changes = sum(1 for a, b in zip(signs, signs[1:]) if a != b)
    print(f"integer_sign_changes = {changes}")
    time, out = waves["out"]
    edges = measure.crossings(time, out, result["vreg"] / 2, "rise")
    edges = edges[edges > (INTEGER_CYCLES - SPUR_CYCLES) * T_REF]
    if changes == 0:
        print("note: the corrected sign never changed in the measured cycles, so no spur is given")
    else:
        print(f"ref_spur_dbc = {measure.ref_spur_dbc(edges, F_REF):.2f}")


if __name__ == "__main__":
    main()

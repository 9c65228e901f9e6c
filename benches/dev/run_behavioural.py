#!/usr/bin/env python3
# ==============================================================================
# run_behavioural.py   build and run the behavioural loop deck
# ==============================================================================
"""Build and run loop_behavioural.sp, then check the loop from its waveforms.

Examples (from the repository root):

    python3 benches/dev/run_behavioural.py --name fractional
    python3 benches/dev/run_behavioural.py --name integer --fcw 11 \\
        --preset-offset 0 --cycles 28
    python3 benches/dev/run_behavioural.py --name ldo --cells bias,ldo \\
        --vreg-load 0.128

--cells replaces the named stand-ins by the transistor cells in cells/ and
loads the kit models for the corner. --kit-gates does the same for the gate
and buffers (sg13g2_and2_1, sg13g2_buf_1). --set passes a parameter to a
behavioural instance, for example fine:early=0.65 when the transistor pulser
delays sel by 0.32 ns. Every run works in build/behavioural/NAME/ and writes
summary.txt and cycles.csv there.

The ring is held stopped for the operating point. With the transistor ldo,
--vreg-load must give the ring's mean current (vreg_dummy_ma of a run on
beh_ldo with the same blocks), because the regulator follows a load step
only over microseconds. With the transistor divider the operating point
does not converge and --uic starts the run from zero instead.
"""


import argparse
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from squedge import kit  # noqa: E402

CELLS = ["bias", "ldo", "dac", "ring", "dtc_coarse", "dtc_fine_mux",
         "pulser", "tdc", "divider", "outbuf"]
RTL = ["requantizer.sv", "tracking_filter.sv", "lock_detector.sv",
       "offset_compensation.sv", "squedge_core.sv", "cosim/squedge_cosim.sv"]

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", temp=27, vdd=1.20),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", temp=125, vdd=1.14),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", temp=-40, vdd=1.26),
}

PERIOD = 25e-9

# Columns of waves.txt, in the order of the wrdata line in the deck
SIGNALS = ["ref_in", "sel", "ring_p", "ring_n", "tap_p", "tdc_q", "divq",
           "inj_en", "swap", "locked", "corr_sign", "s_applied", "dac",
           "coarse", "fine", "mc", "vreg", "vdtc", "div", "ib1", "ib2", "ib3", "vreg_load"]

# Behavioural ring: free-running frequency against DAC code at band 8. The
# loop locks about 9 codes lower than the free-running match, because the sel
# pulse unloads ring_p just before each injection and its edge comes early.
FREQ_AT_288 = 447.7e6
CODE_GAIN = 23.71e-9 / (52.16e-6 + 288 * 23.71e-9)
INJECTION_SHIFT = -9


def default_preset(fcw, offset):
    """DAC code offset steps from the behavioural lock code at 40 MHz times fcw."""
    lock = 288 + (40e6 * fcw / FREQ_AT_288 - 1) / CODE_GAIN + INJECTION_SHIFT
    return int(round(lock)) + offset


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def kit_folder():
    try:
        return Path(kit.folder())
    except kit.KitError as error:
        raise SystemExit(f"run_behavioural: {error}")


def corner_include(corner, cells, kit_gates, hold_ring, vreg_load):
    values = CORNERS[corner]
    lines = [f".param vdd={values['vdd']}", f".param hold_ring={int(hold_ring)}",
             f".param vreg_load={vreg_load}",
             f".temp {values['temp']}"]
    if cells or kit_gates:
        models = kit_folder() / "libs.tech" / "ngspice" / "models"
        lines += [
            f".lib {models / 'cornerMOSlv.lib'} {values['mos']}",
            f".lib {models / 'cornerRES.lib'} {values['res']}",
            f".lib {models / 'cornerCAP.lib'} {values['cap']}",
            f".include {kit_folder() / kit.STDCELL_NETLIST}",
        ]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in cells]
    return "\n".join(lines) + "\n"


def swap_instances(text, cells, kit_gates, settings=()):
    """Rename the chosen instances of squedge_beh to their transistor cells."""
    start = text.index(".subckt squedge_beh")
    end = text.index(".ends squedge_beh")
    body = text[start:end]
    for cell in cells:
        body, count = re.subn(rf" beh_{cell}$", f" {cell}", body, flags=re.M)
        if count == 0:
            raise SystemExit(f"no instance of beh_{cell} in squedge_beh")
    if kit_gates:
        body = re.sub(r" beh_and2$", " sg13g2_and2_1", body, flags=re.M)
    for setting in settings:
        instance, value = setting.split(":", 1)
        body, count = re.subn(rf"^(x{instance} .*? beh_\w+)$", rf"\1 {value}",
                              body, flags=re.M | re.S)
        if count != 1:
            raise SystemExit(f"no behavioural instance x{instance} in squedge_beh")
    return text[:start] + body + text[end:]


def build(args, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        if not (ROOT / "cells" / f"{cell}.spice").exists():
            raise SystemExit(f"cells/{cell}.spice does not exist")

    (folder / "corner.inc").write_text(
        corner_include(args.corner, args.cells, args.kit_gates, not args.run_ring,
                       args.vreg_load * 1e-3 if not args.run_ring else 0))
    text = (HERE / "behavioural.spice").read_text()
    (folder / "squedge_dev.spice").write_text(
        swap_instances(text, args.cells, args.kit_gates, args.set))

    deck = (HERE / "loop_behavioural.sp").read_text()
    stop = args.cycles * PERIOD
    start = " uic" if args.uic else ""
    deck, count = re.subn(r"^tran \S+ \S+ 0 \S+$",
                          f"tran 10p {stop * 1e9:.1f}n 0 {args.max_step}{start}",
                          deck, flags=re.M)
    if count != 1:
        raise SystemExit("tran line not found in loop_behavioural.sp")
    if args.kit_gates:
        deck = re.sub(r" beh_buf$", " sg13g2_buf_1", deck, flags=re.M)
    (folder / "loop_behavioural.sp").write_text(deck)
    shutil.copy(kit_folder() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    fcw_word = round(args.fcw * 2**16)
    parameters = dict(FCW=fcw_word, BAND_PRESET=args.band,
                      DAC_PRESET=args.dac_preset, G=args.g, O=args.o,
                      D0=args.d0, R=args.r, WINDOW=args.window,
                      CHANGES=args.changes, START=args.start)
    command = ["iverilog", "-g2012", "-s", "squedge_cosim",
               "-o", str(folder / "squedge_cosim.vvp")]
    for key, value in parameters.items():
        command += ["-P", f"squedge_cosim.{key}={value}"]
    command += [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(command, check=True)
    return parameters


def simulate(folder):
    env = dict(os.environ, PDK=kit.KIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop_behavioural.sp"],
                                cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0 or not (folder / "waves.txt").exists():
        raise SystemExit(f"ngspice failed, see {folder / 'run.log'}")
    return cpu


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------
def crossings(time, wave, level, rising=True):
    above = wave > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return time[index] + (level - wave[index]) / slope


def sample(time, wave, instants):
    return np.interp(instants, time, wave)


def modulator(fcw, g, o, d0, r, count):
    """Reference sequences H, s, M and DTC codes from exact arithmetic."""
    x = 2 * Fraction(fcw).limit_denominator(2**16)
    half = [math.ceil(n * x) for n in range(count)]
    swap = [h % 2 for h in half]
    ratio = [None] + [(half[n] - half[n - 1] + swap[n - 1] - swap[n]) // 2
                      for n in range(1, count)]
    codes = []
    for n in range(count):
        u = half[n] - n * x
        word = math.floor(g * u) + (o if swap[n] else 0) + d0
        word = min(max(word, 0), 16 * r - 1)
        codes.append((word // r, word % r))
    return swap, ratio, codes


def analyse(folder, args, parameters):
    data = np.loadtxt(folder / "waves.txt")
    time = data[:, 0]
    wave = {name: data[:, 2 * i + 1] for i, name in enumerate(SIGNALS)}
    vdd = CORNERS[args.corner]["vdd"]
    vreg = float(np.median(wave["vreg"]))
    results = {}

    # reference cycles and logic state
    references = crossings(time, wave["ref_in"], vdd / 2)
    references = references[references < time[-1] - PERIOD]
    after_update = references + 20e-9
    enabled = sample(time, wave["inj_en"], after_update) > vdd / 2

    # injections, at the middle of each sel pulse
    rises = crossings(time, wave["sel"], vreg / 2)
    falls = crossings(time, wave["sel"], vreg / 2, rising=False)
    falls = falls[falls > rises[0]] if len(rises) else falls
    pulses = min(len(rises), len(falls))
    injections = (rises[:pulses] + falls[:pulses]) / 2
    results["injections"] = pulses
    ring = crossings(time, wave["ring_p"] - wave["ring_n"], 0.0)
    if pulses < 3:
        free = ring[ring > 20e-9]
        if len(free) > 2:
            results["freq_free_mhz"] = 1e-6 / np.mean(np.diff(free))
        return results, []

    first = int(np.searchsorted(references, injections[0])) - 1
    results["first_injection_cycle"] = first

    # ring edges and period
    free = ring[ring < injections[0]]
    free = free[free > 20e-9]
    if len(free) > 2:
        results["freq_free_mhz"] = 1e-6 / np.mean(np.diff(free))
    last = injections[-min(16, pulses - 1):]
    locked_edges = ring[(ring > last[0]) & (ring < last[-1])]
    period = np.median(np.diff(locked_edges)) if len(locked_edges) > 2 \
        else 1 / (40e6 * args.fcw)
    if len(locked_edges) > 2:
        results["freq_mean_mhz"] = ((len(locked_edges) - 1)
                                    / (locked_edges[-1] - locked_edges[0]) * 1e-6)

    # ring rising edges between injections against M[k]
    edges = []
    for k in range(1, pulses):
        low = injections[k - 1] + period / 4
        high = injections[k] + period / 4
        edges.append(int(np.sum((ring > low) & (ring <= high))))
    applied_swap = sample(time, wave["swap"], injections) > vdd / 2
    coarse = np.rint(sample(time, wave["coarse"], injections)).astype(int)
    fine = np.rint(sample(time, wave["fine"], injections)).astype(int)

    # align the first injection with the modulator's index
    span = pulses + 200
    swap_ref, ratio_ref, codes_ref = modulator(args.fcw, args.g, args.o,
                                               args.d0, args.r, span)
    offset = None
    for start in range(0, 200):
        if all(swap_ref[start + k] == applied_swap[k]
               and codes_ref[start + k] == (coarse[k], fine[k])
               for k in range(pulses)):
            offset = start
            break
    if offset is None:
        results["sequence_aligned"] = 0
        expected = [None] * (pulses - 1)
    else:
        results["sequence_aligned"] = 1
        expected = [ratio_ref[offset + k] for k in range(1, pulses)]
    matched = [e == m for e, m in zip(edges, expected)]
    results["counts_checked"] = len(edges)
    results["counts_matched"] = int(sum(matched))
    mismatches = [k + 1 for k, ok in enumerate(matched) if not ok]
    results["count_mismatches"] = ",".join(map(str, mismatches)) or "none"
    # divider terminal count after each reference edge
    terminal = crossings(time, wave["div"], vreg / 2)
    delays = []
    for instant in terminal[(terminal > injections[0]) & (terminal < references[-1])]:
        reference = references[references <= instant]
        if len(reference):
            delays.append(instant - reference[-1])
    if delays:
        results["div_delay_min_ns"] = float(np.min(delays) * 1e9)
        results["div_delay_max_ns"] = float(np.max(delays) * 1e9)
    results["swapped_injections"] = int(np.sum(applied_swap))
    results["swap_changes"] = int(np.sum(applied_swap[1:] != applied_swap[:-1]))

    # free edge of the ring against the injection (positive: ring late)
    both = np.sort(np.concatenate([ring, crossings(time, wave["ring_p"] - wave["ring_n"],
                                                   0.0, rising=False)]))
    errors = []
    for instant in injections:
        nearest = both[np.argmin(np.abs(both - instant))]
        errors.append(nearest - instant)
    errors = np.array(errors)
    tail = errors[-16:]
    results["edge_error_mean_ps"] = float(np.mean(tail) * 1e12)
    results["edge_error_rms_ps"] = float(np.sqrt(np.mean(tail**2)) * 1e12)

    # per-cycle table, from the first injection on
    rows = []
    cycles = range(first, len(references))
    for k in cycles:
        at_injection = references[k] + (injections[0] - references[first])
        rows.append(dict(
            cycle=k - first,
            dac=int(round(sample(time, wave["dac"], [at_injection])[0])),
            corrected_sign=int(sample(time, wave["corr_sign"],
                                      [after_update[k]])[0] > vdd / 2),
            locked=int(sample(time, wave["locked"], [after_update[k]])[0] > vdd / 2),
            swap=int(sample(time, wave["swap"], [at_injection])[0] > vdd / 2),
        ))
    locked = [row["locked"] for row in rows]
    if 1 in locked:
        lock = locked.index(1)
        results["lock_cycle"] = lock
        results["lock_held"] = int(all(locked[lock:]))
    else:
        results["lock_cycle"] = -1
        results["lock_held"] = 0
    results["dac_preset"] = parameters["DAC_PRESET"]
    results["dac_final"] = rows[-1]["dac"]
    results["dac_mean_last16"] = float(np.mean([row["dac"] for row in rows[-16:]]))
    results["cycles_after_injection"] = len(rows)
    results["vreg"] = vreg
    results["vdtc"] = float(np.median(wave["vdtc"]))
    settled = time > references[first + 8] if len(references) > first + 8 else time > 0
    span = time[settled]
    results["vreg_load_ma"] = float(np.trapezoid(wave["vreg_load"][settled], span)
                                    / (span[-1] - span[0]) * 1e3)
    results["vreg_dummy_ma"] = (results["vreg_load_ma"] + args.vreg_load
                                - float(wave["vreg_load"][0]) * 1e3)

    # bias currents, read on the 40 kohm loads of the behavioural consumers
    loads = {"ib1": "ldo", "ib2": "ldo", "ib3": "dac"}
    for node, consumer in loads.items():
        if consumer not in args.cells:
            results[f"{node}_ua"] = float(np.median(wave[node]) / 40e3 * 1e6)
    return results, rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--name", default="fractional")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--fcw", type=float, default=11.25)
    parser.add_argument("--cycles", type=int, default=64,
                        help="reference periods simulated")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--dac-preset", type=int, default=None)
    parser.add_argument("--preset-offset", type=int, default=-12,
                        help="DAC steps from the lock code when no preset is given")
    parser.add_argument("--g", type=int, default=556)
    parser.add_argument("--o", type=int, default=0)
    parser.add_argument("--d0", type=int, default=64)
    parser.add_argument("--r", type=int, default=110)
    parser.add_argument("--window", type=int, default=16)
    parser.add_argument("--changes", type=int, default=4)
    parser.add_argument("--start", type=int, default=4)
    parser.add_argument("--max-step", default="20p")
    parser.add_argument("--cells", default="",
                        help="comma-separated transistor cells to use")
    parser.add_argument("--kit-gates", action="store_true")
    parser.add_argument("--set", action="append", default=[],
                        metavar="INSTANCE:PARAM=VALUE",
                        help="parameter of a behavioural instance, e.g. fine:early=0.65")
    parser.add_argument("--vreg-load", type=float, default=0.0,
                        help="mA drawn from vreg at the operating point, in place of the ring")
    parser.add_argument("--run-ring", action="store_true",
                        help="solve the operating point with the ring released")
    parser.add_argument("--uic", action="store_true",
                        help="start from zero instead of the operating point")
    parser.add_argument("--analyse-only", action="store_true")
    args = parser.parse_args()
    args.cells = [cell for cell in args.cells.split(",") if cell]
    for cell in args.cells:
        if cell not in CELLS:
            parser.error(f"unknown cell {cell}")
    if args.dac_preset is None:
        args.dac_preset = default_preset(args.fcw, args.preset_offset)

    folder = ROOT / "build" / "behavioural" / args.name
    parameters = build(args, folder) if not args.analyse_only else dict(
        DAC_PRESET=args.dac_preset)
    cpu = None if args.analyse_only else simulate(folder)
    results, rows = analyse(folder, args, parameters)
    if cpu is not None:
        results["cpu_s"] = cpu

    with open(folder / "cycles.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["cycle", "dac",
                                                    "corrected_sign", "locked",
                                                    "swap"])
        writer.writeheader()
        writer.writerows(rows)
    lines = [f"fcw = {args.fcw}", f"cells = {','.join(args.cells) or 'none'}"]
    for key, value in results.items():
        text = f"{value:.4g}" if isinstance(value, float) else str(value)
        lines.append(f"{key} = {text}")
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# start_levels.py   settled start levels of the analog top
# ==============================================================================
"""Fill in and run start_levels.sp at one corner, then write or check the
corner's start levels in benches/start_levels/CORNER.ic.

    python3 benches/dev/start_levels.py --corner tt
    python3 benches/dev/start_levels.py --corner tt --check
"""

import argparse
import hashlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from squedge import kit  # noqa: E402
from squedge import levels as measure_levels  # noqa: E402
from squedge import measure  # noqa: E402

PDK = kit.PDK
MODELS = kit.KitPath("libs.tech/ngspice/models")
STDCELLS = kit.STDCELLS
TOP = ROOT / "top" / "squedge.spice"
LEVELS = ROOT / "benches" / "start_levels"
BUILD = ROOT / "build" / "dev"
CELLS = ["bias", "ldo", "dac", "ring", "dtc_coarse", "dtc_fine_mux", "pulser", "tdc", "divider", "outbuf"]

T_REF = 25e-9
STEADY_STEP = 0.1e-3
CHECK_LIMIT = 1e-3

# ------------------------------------------------------------------------------
# Corners and operating points
# ------------------------------------------------------------------------------
# Band and DAC code of the loop at each corner in the sign-off run of 0da61ef
# (the preset, 12 LSB under the free-running estimate). The DTC word is the
# loop's mean at FCW 11.25 (d0 16 plus half of g, 3 coarse and 13 fine
# steps at tt), and the divider runs at 11.
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
           "temp": 27, "vdd": 1.20},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
           "temp": 125, "vdd": 1.14},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff",
           "temp": -40, "vdd": 1.26},
}
OPERATING = {
    "tt": {"band": 7, "dac": 244},
    "ss": {"band": 2, "dac": 179},
    "ff": {"band": 12, "dac": 238},
}
DTC_CODES = {"coarse": 3, "fine": 13, "mc": 2}

# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------
# Every node here is traced and its mean over the last period printed. The
# ones in START_NODES go into the .ic file.
TRACED = [
    "vreg", "xldo_reg.zc", "xldo_reg.amp", "xldo_reg.gate", "xldo_reg.nd", "xldo_reg.ref",
    "xldo_reg.tail", "vdtc", "xldo_dtc.zc", "xldo_dtc.amp", "xldo_dtc.gate", "xldo_dtc.ref",
    "xbias.vbpf", "xbias.vbp", "xbias.vbpc", "ib1", "ib3", "xdac.pg", "vbn",
]
START_NODES = ["vreg", "xldo_reg.zc", "vdtc", "xldo_dtc.zc"]

# A valid logic state of the ring with stage 1's input at 1, so that the
# multiplexer's recirculation is the one inconsistent link.
RING_STATE = {"inj_p": 1, "xring.s1p": 0, "xring.s2p": 1, "tap_p": 0, "xring.s4p": 1, "ring_p": 0}


def header(corner):
    settings = CORNERS[corner]
    lines = [f"* {corner}"]
    for kind, section in (("MOSlv", settings["mos"]), ("MOShv", settings["mos"]), ("RES", settings["res"]),
                          ("CAP", settings["cap"]), ("HBT", settings["hbt"]), ("DIO", settings["dio"])):
        lines.append(f".lib {Path(MODELS) / ('corner' + kind + '.lib')} {section}")
    lines += [f".include {Path(MODELS) / 'sg13g2_bondpad.lib'}", ".option seed=1",
              f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    return "\n".join(lines)


def free_top():
    """The analog top as squedge_free with ports first and kick: the
    pulser's select pulse reaches the multiplexer only while first is high,
    and kick pulls inj_p low through a small nmos."""
    text = TOP.read_text()
    header_end = re.search(r"^\.subckt squedge .*?\n(?=[^+])", text, re.MULTILINE | re.DOTALL)
    pulser = re.search(r"^xpulser\s+vreg\s+vss\s+ref_sel\s+sel\s+sel_n\s+pulser\s*$", text, re.MULTILINE)
    if header_end is None or pulser is None or "\n.ends squedge" not in text:
        sys.exit("start_levels: top/squedge.spice lacks the subcircuit squedge or its pulser line")
    head = header_end.group(0).replace(".subckt squedge ", ".subckt squedge_free ").rstrip("\n") + "\n+ first kick\n"
    body = text[header_end.end():]
    body = body.replace(pulser.group(0), "xpulser vreg vss ref_sel sel_pulse sel_n_pulse pulser")
    added = """
* start gate of the level decks
xfirst_n first_n first      vreg vss sg13g2_inv_1
xsel     sel     sel_pulse  first   vreg vss sg13g2_and2_1
xsel_n   sel_n   sel_n_pulse first_n vreg vss sg13g2_or2_1
xkick    inj_p   kick       vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
cw_sel_pulse   sel_pulse   vss 2f
cw_sel_n_pulse sel_n_pulse vss 2f
.ends squedge_free"""
    body = body.replace("\n.ends squedge", added, 1)
    return text[:header_end.start()] + head + body


def cell_digests():
    return {cell: hashlib.sha1((ROOT / "cells" / f"{cell}.spice").read_bytes()).hexdigest()[:12]
            for cell in CELLS}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def fill(template, marks):
    text = template.read_text()
    for name, value in marks.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        sys.exit(f"start_levels: {template.name} has unfilled marks {' '.join(left)}")
    return text


def means_block(nodes):
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"let level{index} = -1",
                  f"meas tran level{index} avg v(x1.{node}) from=$&from to=$&to",
                  f'echo "level {node} $&level{index}"']
    return "\n".join(lines)


def common_marks(corner, folder, start="first", ic_text=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "squedge_free.spice").write_text(free_top())
    init = Path(kit.KitPath("libs.tech/ngspice/.spiceinit")).read_text().replace("$PDK_ROOT/$PDK", str(PDK))
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    point = dict(OPERATING[corner], **DTC_CODES)
    return {
        "HEADER": header(corner), "STDCELLS": STDCELLS,
        "CELLS": "\n".join(f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS),
        "FREE_TOP": folder / "squedge_free.spice", "LEVELS": ic_text,
        "BAND": point["band"], "DAC": point["dac"], "COARSE": point["coarse"], "FINE": point["fine"],
        "MC": point["mc"], "FIRST_ON": int(start == "first"), "KICK_ON": int(start == "kick"),
    }


def run(folder, name, deck):
    """Run one deck; returns its log and CPU minutes and stops on a failure."""
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    text = (folder / f"{name}.log").read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "no such vector" in line or "measure statement failed" in line.lower()]
    print(f"cpu_{name}_min = {minutes:.2f}")
    if done.returncode != 0 or bad:
        sys.exit(f"start_levels: ngspice failed in {folder / name}.log: {' | '.join(bad[:3])}")
    return text, minutes


# ------------------------------------------------------------------------------
# Level file
# ------------------------------------------------------------------------------
def level_file(corner, levels, periods, start):
    point = OPERATING[corner]
    digests = cell_digests()
    lines = [
        "* " + "=" * 78,
        f"* {corner}.ic   settled start levels of the analog top at {corner}",
        "* " + "=" * 78,
        f"* Generated by `python3 benches/dev/start_levels.py --corner {corner}` (make",
        "* start-levels) from benches/dev/start_levels.sp; do not edit. Cells (sha1):",
    ]
    names = list(digests)
    for index in range(0, len(names), 3):
        lines.append("*   " + "  ".join(f"{cell} {digests[cell]}" for cell in names[index:index + 3]))
    lines += [
        f"* Ring free at band {point['band']}, DAC {point['dac']}, DTC coarse {DTC_CODES['coarse']} fine "
        f"{DTC_CODES['fine']} every period,",
        f"* divider at {DTC_CODES['mc'] + 9}, injection off; vreg moved under 0.1 mV a period after "
        f"{len(periods)} periods",
        f"* (started by {'the first injection' if start == 'first' else 'a kick'}). Levels are means over "
        "the last period.",
    ]
    lines += measure_levels.ic_lines(levels, START_NODES)
    lines += [
        "* The ring starts in a valid logic state, so it runs from the first time",
        "* point. Left static at its operating point until a first injection, it",
        "* draws less than the running load while the pass device already carries",
        "* the running current, and vreg rose 2.4 mV at tt before the ring started.",
    ]
    lines += ring_state_lines(levels["vreg"])
    return "\n".join(lines) + "\n"


def read_level_file(path):
    if not path.exists():
        sys.exit(f"start_levels: {path} does not exist; run make start-levels first")
    text = path.read_text()
    found = dict(re.findall(r"^\.ic v\(x1\.(\S+)\)=(\S+)$", text, re.MULTILINE))
    missing = [node for node in START_NODES + list(RING_STATE) if node not in found]
    if missing or "Generated by" not in text:
        sys.exit(f"start_levels: {path} is not a generated level file with {' '.join(missing)}")
    return text, {node: float(value) for node, value in found.items()}


def ring_state_lines(vreg):
    lines = []
    for node, level in RING_STATE.items():
        lines.append(f".ic v(x1.{node})={level * vreg:.4f}")
        lines.append(f".ic v(x1.{node[:-1]}n)={(1 - level) * vreg:.4f}")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def trace_report(folder, name):
    waves = measure.read_wrdata(folder / f"{name}.txt", TRACED)
    for node in TRACED:
        time, value = waves[node]
        summary = measure_levels.trace_summary(time, value, T_REF)
        print(f"trace {node}: first {summary['first'] * 1e3:.2f} mV, dip {summary['dip'] * 1e3:.2f} mV "
              f"in window {summary['dip_window']}, end {summary['end'] * 1e3:.2f} mV, within 1 mV from "
              f"{summary[1e-3] * 1e9:.0f} ns, within 0.1 mV from {summary[1e-4] * 1e9:.0f} ns")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--check", action="store_true",
                        help="start from the corner's .ic file and compare vreg's first and last periods")
    parser.add_argument("--start", choices=["first", "kick", "none"],
                        help="what starts the ring: the first injection (default when generating), a kick, "
                             "or nothing, because the level file starts it (default with --check)")
    parser.add_argument("--from-log", action="store_true", help="write the .ic file from the last run's log")
    parser.add_argument("--periods", type=int, help="periods to run (at most, when generating)")
    parser.add_argument("--least", type=int, default=8, help="periods before vreg may count as steady")
    parser.add_argument("--tag", default="", help="suffix of the run folder")
    args = parser.parse_args()

    corner = args.corner
    target = LEVELS / f"{corner}.ic"
    name = "check" if args.check else "levels"
    folder = BUILD / "start_levels" / (corner + (f"_{args.tag}" if args.tag else ""))
    ic_text = read_level_file(target)[0] if args.check else ""
    start = args.start or ("none" if args.check else "first")
    periods = args.periods or (21 if args.check else 40)

    if args.from_log:
        text = (folder / f"{name}.log").read_text()
    else:
        marks = common_marks(corner, folder, start, ic_text)
        marks.update({"PERIODS": periods, "LEAST": args.least, "SETTLE": 0 if args.check else 1,
                      "MEANS": means_block(TRACED), "TRACE": f"{name}.txt",
                      "VECTORS": " ".join(f"v(x1.{node})" for node in TRACED)})
        text, _ = run(folder, name, fill(HERE / "start_levels.sp", marks))
    try:
        result = measure_levels.parse_run(text)
    except ValueError as error:
        sys.exit(f"start_levels: {folder / name}.log: {error}")
    means = result["periods"]
    print(f"periods = {means.size}")
    print(f"vreg_first_mv = {means[0] * 1e3:.3f}")
    print(f"vreg_last_mv = {means[-1] * 1e3:.3f}")
    trace_report(folder, name)

    if args.check:
        difference = means[-1] - means[0]
        span = (means.size - 1) * T_REF
        print(f"vreg_change_mv = {difference * 1e3:.3f} over {span * 1e9:.0f} ns")
        print(f"vreg_worst_mv = {np.max(np.abs(means - means[0])) * 1e3:.3f}")
        if span < 500e-9 or abs(difference) >= CHECK_LIMIT:
            sys.exit(f"start_levels: vreg moved {difference * 1e3:.3f} mV over {span * 1e9:.0f} ns at {corner}")
        return

    steady = measure_levels.first_steady(means, STEADY_STEP, args.least)
    if steady is None or steady != means.size - 1:
        sys.exit(f"start_levels: vreg still moved {abs(means[-1] - means[-2]) * 1e3:.3f} mV a period "
                 f"after {means.size} periods at {corner}")
    LEVELS.mkdir(parents=True, exist_ok=True)
    target.write_text(level_file(corner, result["levels"], means, start))
    for node in START_NODES:
        print(f"level {node} = {result['levels'][node]:.7g}")
    print(f"note: levels written to {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

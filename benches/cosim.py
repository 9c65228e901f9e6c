#!/usr/bin/env python3
# ==============================================================================
# cosim.py   loop logic compiled for ngspice d_cosim
# ==============================================================================
import os
import subprocess
import sys
from fractions import Fraction

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/requantizer.sv", "rtl/tracking_filter.sv", "rtl/lock_detector.sv",
           "rtl/offset_compensation.sv", "rtl/squedge_core.sv", "rtl/cosim/squedge_cosim.sv"]

# dout fields, LSB first, as squedge_cosim.sv maps them
FIELDS = [("dac", 9), ("band", 4), ("coarse", 4), ("fine", 7), ("swap", 1), ("mc", 3),
          ("inj_en", 1), ("locked", 1), ("corr_sign", 1), ("s_applied", 1), ("trim", 6),
          ("skip_n", 1)]

# analog block inputs fed from each field
PORTS = {"dac": "d", "band": "b", "coarse": "c", "fine": "f", "swap": "swap", "mc": "mc", "inj_en": "inj_en",
         "trim": "t", "skip_n": "skip_n"}

# The codes settle long before they are used, so each reaches its port
# through the output resistance of a kit buffer instead of the buffer
# itself, whose 28 copies took an eighth of the loop deck's device
# evaluations. inj_en keeps its gate, which also carries the start-up kick.
CODE_SOURCE_OHMS = "2k"


# Bits from here on leave through the model's second port, dout_high
HIGH_PORT_BIT = 32


def output_bits():
    names = []
    for field, width in FIELDS:
        names += [f"{field}{index}" if width > 1 else field for index in range(width)]
    return names


def instance_order(names):
    """Names in the order of the d_cosim instance: each port MSB first, dout
    before dout_high."""
    return list(reversed(names[:HIGH_PORT_BIT])) + list(reversed(names[HIGH_PORT_BIT:]))


def fcw_parameter(fcw):
    word = Fraction(fcw) * 2**16
    if word.denominator != 1:
        raise ValueError(f"FCW {fcw} is not a multiple of 2^-16")
    return int(word)


def build(base, fcw, band, dac, start, window, changes, g, o, d0, r, fcw_alt=None, dac_alt=None,
          restart=2, gear_hold=0, skip_period=0, trim_preset=32, trim_step=0, trim_feed=14):
    """Compile the logic with its configuration; returns the vvp path.

    g, o, d0 and r set the DTC word as the GAIN, OFFSET and DTC registers
    do. fcw and dac are the operating point with alt low, fcw_alt and dac_alt the
    one with alt high (by default the same); restart is the number of updates
    with injection off after alt changes; gear_hold set keeps acquisition at
    1 LSB a cycle until lock. skip_period above 0 runs the time-offset
    compensation once locked; trim_preset, trim_step (a quarter code a skip
    shifted right by it) and trim_feed (2^-5 DAC LSB a trim code) take the
    units of their registers. With skip_period 0 skip_n stays high and the
    trim at trim_preset."""
    parameters = {"FCW": fcw_parameter(fcw), "BAND_PRESET": band, "DAC_PRESET": dac, "G": g, "O": o,
                  "D0": d0, "R": r, "WINDOW": window, "CHANGES": changes, "START": start,
                  "FCW_ALT": fcw_parameter(fcw if fcw_alt is None else fcw_alt),
                  "DAC_ALT": dac if dac_alt is None else dac_alt, "RESTART": restart,
                  "GEAR_HOLD": int(bool(gear_hold)), "SKIP_PERIOD": skip_period,
                  "TRIM_PRESET": trim_preset, "TRIM_STEP": trim_step, "TRIM_FEED": trim_feed}
    limits = {"G": (0, 1023), "O": (-128, 127), "D0": (0, 255), "R": (1, 127), "SKIP_PERIOD": (0, 255),
              "TRIM_PRESET": (0, 63), "TRIM_STEP": (0, 3), "TRIM_FEED": (0, 255)}
    for name, (bottom, top) in limits.items():
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, int) or not bottom <= value <= top:
            raise ValueError(f"{name} {value!r} is not a whole number from {bottom} to {top}")
    vvp = base + ".vvp"
    command = ["iverilog", "-g2012", "-s", "squedge_cosim", "-o", vvp]
    command += [f"-Psquedge_cosim.{name}={value}" for name, value in parameters.items()]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"cosim: iverilog failed: {done.stderr.strip()}")
    return vvp


def probe_nodes():
    """Analog nodes of the bridged logic outputs, as the deck names them."""
    return [f"l_{name}" for name in output_bits()]


def deck_lines(vvp, vdd, reset_release, alt_time=None, leave_out=()):
    """Logic instance, bridges and code drivers; alt_time steps alt from 0 to vdd.
    Fields in leave_out drive no port, so the deck drives those itself."""
    # ngspice lowercases the deck, sim_args included, and d_cosim then runs
    # with no logic and only a warning, so a path with capitals is refused
    if vvp != vvp.lower():
        raise ValueError(f"ngspice would lowercase the vvp path {vvp}")
    bits = instance_order(output_bits())
    digital = " ".join(f"q_{name}" for name in bits)
    analog = " ".join(f"l_{name}" for name in bits)
    if alt_time is None:
        alt_source = "valt alt_src 0 0"
    elif alt_time <= 0:
        raise ValueError(f"alt_time {alt_time} must come after t = 0")
    else:
        alt_source = f"valt alt_src 0 pwl(0 0 {alt_time:.4e} 0 {alt_time + 50e-12:.4e} {vdd})"
    # ngspice lists a vector MSB first: din[4] (alt) first, din[0] (ref_in) last
    lines = [
        "* loop logic in d_cosim, sampled and driven through bridges",
        f"vrst rst_src 0 pwl(0 0 {reset_release:.4e} 0 {reset_release + 50e-12:.4e} {vdd})",
        alt_source,
        "asample [alt_src divq tdc_q rst_src ref_in] [q_alt q_divq q_tdc q_rst q_ref] sample",
        f".model sample adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f"alogic [q_alt q_divq q_tdc q_rst q_ref] [{digital}] logic",
        f'.model logic d_cosim simulation="ivlng" delay=10p sim_args=["{vvp}"]',
        f"adrive [{digital}] [{analog}] drive",
        f".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p",
    ]
    unknown = set(leave_out) - set(PORTS)
    if unknown:
        raise ValueError(f"no port is driven from {sorted(unknown)}")
    for field, width in FIELDS:
        if field not in PORTS or field in leave_out:
            continue
        for index in range(width):
            name = f"{field}{index}" if width > 1 else field
            port = f"{PORTS[field]}{index}" if width > 1 else PORTS[field]
            if field == "inj_en":
                lines.append(f"x_{name} {port} l_{name} kick vdd_logic 0 sg13g2_or2_1")
            else:
                lines.append(f"r_{name} {port} l_{name} {CODE_SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def decode(samples):
    """Per-cycle field values from sampled bits (name -> boolean arrays)."""
    fields = {}
    for field, width in FIELDS:
        if width == 1:
            fields[field] = samples[f"l_{field}"].astype(int)
        else:
            fields[field] = sum(samples[f"l_{field}{index}"].astype(int) << index for index in range(width))
    return fields


if __name__ == "__main__":
    if sys.argv[1:] != ["--check"]:
        sys.exit("usage: cosim.py --check")
    os.makedirs(os.path.join(ROOT, "build/rtl"), exist_ok=True)
    build(os.path.join(ROOT, "build/rtl/squedge_cosim"), Fraction(45, 4), 8, 256, 4, 32, 8, 450, 0, 64, 110)
    print("cosim: build/rtl/squedge_cosim.vvp compiled")

# ==============================================================================
# closed_loop.py   controller cases closed around the plant model
# ==============================================================================
import dataclasses
import json
import math
import os
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import cocotb
from cocotb.triggers import Timer

from logic_cases import (
    count_error, dtc_slope_ps, edges_per_period, false_locks, falls, fcw_word,
    half_period_error_ps, held_from, ideal_gain, ideal_offset, rises, settled, static_errors_ps,
    true_lock, worst,
)
from model import controller as logic
from model import loop as model_loop
from model import params as model_params
from model.loop import presets
from model.plant import Plant, Tuning

ROOT = Path(__file__).resolve().parents[2]
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"

HALF_PERIOD_NS = 12.5
TDC_VALID_NS = 5.0
SETTLE_NS = 1.0                 # outputs read this long after the update
START_CYCLES = 3                # reset synchroniser and one spare update
SEARCH_SHIFT = 9                # band search windows of 512 cycles
INTEGER = Fraction(11)
FRACTIONAL = Fraction(11) + Fraction(0x51EB, 2**16)    # 11.32, a long modulator cycle

CODES = ("band", "dac", "dtc_coarse", "dtc_fine", "swap", "mc", "inj_en", "en", "skip_n", "trim")
POLLED = (logic.GAIN, logic.OFFSET, logic.STATUS)
WALK_PERIOD = 4                 # reset value of STEP[13:10]


def registers(params, fcw, **options):
    """The model's register settings, with the second lock stage at its reset
    period, since the model's STEP value leaves STEP[13:10] at 0."""
    settings = model_loop.registers(params, fcw, **options)
    settings[logic.STEP] = WALK_PERIOD << 10 | settings[logic.STEP] & 0x3ff
    return settings


# ------------------------------------------------------------------------------
# Plant variants
# ------------------------------------------------------------------------------
def nominal():
    return model_params.load(PARAMS)


def dtc_scaled(params, gain, swap_offset_ps=None):
    """The same part with its whole DTC gain scaled, as a process shift would."""
    dtc = params.dtc
    scaled = dataclasses.replace(
        dtc, fine_ps=[gain * delay for delay in dtc.fine_ps],
        coarse_ps=[gain * delay for delay in dtc.coarse_ps],
        swap_offset_ps=dtc.swap_offset_ps if swap_offset_ps is None else swap_offset_ps)
    return dataclasses.replace(params, dtc=scaled)


def lock_code(params, band, fcw):
    """DAC code under injection at which the ring runs at fcw times the reference."""
    return Tuning(params.ring).code(band, float(fcw) * params.f_ref_hz, injected=True)


def dtc_steps_ps(params):
    """Mean fine and coarse steps of the plant's DTC."""
    fine, coarse = params.dtc.fine_ps, params.dtc.coarse_ps
    return (fine[-1] - fine[0]) / (len(fine) - 1), (coarse[-1] - coarse[0]) / (len(coarse) - 1)


def dtc_stepped(params, fine_ps, coarse_ps):
    """The same part with its DTC tables scaled to these mean steps."""
    fine_step, coarse_step = dtc_steps_ps(params)
    dtc = dataclasses.replace(
        params.dtc, fine_ps=[delay * fine_ps / fine_step for delay in params.dtc.fine_ps],
        coarse_ps=[delay * coarse_ps / coarse_step for delay in params.dtc.coarse_ps])
    return dataclasses.replace(params, dtc=dtc)


def coefficients(params, fcw):
    """R, g and o that the plant's DTC and ring call for, and the tolerance on o.

    R is the mean coarse step in fine steps, and g and o follow from the mean
    delay a word over the words that a half period takes from d0 at that R.
    The TDC balances each polarity at its own offset, which calibration
    can't tell from the swap offset, so half their difference widens the
    tolerance on o beyond the 1.5 codes of LMS dither."""
    fine_step, coarse_step = dtc_steps_ps(params)
    r = coarse_step / fine_step
    d0 = logic.RESET_VALUES[logic.DTC] & 0xff
    half_period_ps = 0.5e12 / (float(fcw) * params.f_ref_hz)
    first_guess = int(half_period_ps / fine_step)
    slope = dtc_slope_ps(params.dtc.fine_ps, params.dtc.coarse_ps, round(r), d0, d0 + first_guess)
    offset = ideal_offset(params.dtc.swap_offset_ps, params.ring.rise_fall_ps, slope)
    tolerance = 1.5 + abs(params.tdc.offset_fall_ps - params.tdc.offset_rise_ps) / (2 * slope)
    return r, ideal_gain(half_period_ps, slope), offset, tolerance


# ------------------------------------------------------------------------------
# Controller and plant, one reference period a step
# ------------------------------------------------------------------------------
class Loop:
    def __init__(self, dut, params, seed, start_error_s=None):
        self.dut = dut
        self.plant = Plant(params, seed=seed, start_error_s=start_error_s)
        self.pending = []
        self.cycle = 0
        self.trace = {name: [] for name in CODES + ("locked", "cal_fail", "error", "edges", "r",
                                                     "r_level")}
        self.polled = {address: [] for address in POLLED}
        self.written = {}

    # --------------------------------------------------------------------------
    # Reset and register port
    # --------------------------------------------------------------------------
    async def start(self, settings):
        """Reset, then the settings with the controller disabled, enable last."""
        dut = self.dut
        for name in ("ref_in", "rst_n", "reg_we", "reg_addr", "reg_wdata", "tdc_q", "divq"):
            getattr(dut, name).value = 0
        await Timer(HALF_PERIOD_NS, "ns")
        dut.rst_n.value = 1
        await Timer(SETTLE_NS, "ns")
        await self.run(START_CYCLES)

        control = settings[logic.CONTROL]
        self.write(logic.CONTROL, control & ~1)
        for address, value in settings.items():
            if address not in (logic.CONTROL, logic.FCW_LOW, logic.FCW_HIGH):
                self.write(address, value)
        self.write(logic.FCW_LOW, settings[logic.FCW_LOW])
        self.write(logic.FCW_HIGH, settings[logic.FCW_HIGH])
        self.write(logic.CONTROL, control)

    def write(self, address, value):
        self.pending.append((address, value))

    def write_fcw(self, fcw):
        word = fcw_word(fcw)
        self.write(logic.FCW_LOW, word & 0xffff)
        self.write(logic.FCW_HIGH, word >> 16)

    # --------------------------------------------------------------------------
    # One period
    # --------------------------------------------------------------------------
    async def step(self):
        """Plant from the codes of the last update, then the next update.

        A step runs from just after one update to just after the next. divq
        changes at the plant's own times, so the logic sees the terminal
        count where it falls against the reference edge, and tdc_q is driven
        5 ns after the rising edge, inside the window in which the TDC
        settles."""
        dut = self.dut
        codes = SimpleNamespace(**{name: int(getattr(dut, name).value) for name in CODES})
        tdc_q, divq, error, edges = self.plant.step(codes)
        edge_ns = HALF_PERIOD_NS - SETTLE_NS
        events = [(max(0.0, edge_ns + 1e9 * toggle), "divq") for toggle in self.plant.divq_toggles]
        events += [(edge_ns, "rise"), (edge_ns + TDC_VALID_NS, "tdc"),
                   (edge_ns + HALF_PERIOD_NS, "fall")]

        writing = bool(self.pending)
        if writing:
            address, value = self.pending.pop(0)
            dut.reg_we.value = 1
            dut.reg_wdata.value = value & 0xffff
            self.written.setdefault(address, []).append(self.cycle)
        else:
            address = POLLED[self.cycle % len(POLLED)]
            dut.reg_we.value = 0
        dut.reg_addr.value = address

        # events in time order, a toggle of divq before an edge at the same time
        now = 0
        level = self.plant.divq_start
        for at, name in sorted(((round(1000 * at), name) for at, name in events),
                               key=lambda event: (event[0], event[1] != "divq")):
            if at > now:
                await Timer(at - now, "ps")
                now = at
            if name == "divq":
                level ^= 1
                dut.divq.value = level
            elif name == "rise":
                dut.ref_in.value = 1
            elif name == "tdc":
                dut.tdc_q.value = tdc_q
            else:
                dut.ref_in.value = 0
        if level != divq:
            raise RuntimeError(f"cycle {self.cycle}: divq toggles end at {level}, plant at {divq}")
        await Timer(SETTLE_NS, "ns")

        for name in CODES:
            self.trace[name].append(getattr(codes, name))
        self.trace["locked"].append(int(dut.locked.value))
        self.trace["r"].append(int(dut.r.value))
        self.trace["r_level"].append(int(dut.r_level.value))
        self.trace["cal_fail"].append(int(dut.cal_fail.value))
        self.trace["error"].append(error)
        self.trace["edges"].append(len(edges))
        if not writing:
            self.polled[address].append((self.cycle, int(dut.reg_rdata.value)))
        self.cycle += 1

    async def run(self, cycles, each=None):
        for _ in range(cycles):
            if each is not None:
                each(self)
            await self.step()

    # --------------------------------------------------------------------------
    # Views of the traces
    # --------------------------------------------------------------------------
    def lock_rises(self, start=0):
        return [k for k in rises(self.trace["locked"], "locked") if k >= start]

    def lock_falls(self, start=0):
        return [k for k in falls(self.trace["locked"], "locked") if k >= start]

    def gain(self, start=0):
        return [value & 0x3ff for cycle, value in self.polled[logic.GAIN] if cycle >= start]

    def offset(self, start=0):
        return [logic.signed(value, 8) for cycle, value in self.polled[logic.OFFSET] if cycle >= start]

    def states(self, start=0):
        return [logic.STATES[value & 7] if value & 7 < len(logic.STATES) else f"state {value & 7}"
                for cycle, value in self.polled[logic.STATUS] if cycle >= start]

    def injection_start(self, start=0):
        return next((k for k in rises(self.trace["inj_en"], "inj_en") if k >= start), None)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------
def finish(name, checks, summary):
    """Closing record of a case that ran to its end, then its checks."""
    failed = [label for label, passed in checks if not passed]
    path = os.environ.get("LOGIC_CASES_RECORDS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, "summary": summary,
                                     "failed": failed}) + "\n")
    assert not failed, f"{name}: " + "; ".join(failed)


def swap_misalignment_ps(loop, start):
    """Mean time error of swapped minus unswapped injections from start on."""
    errors = {0: [], 1: []}
    for error, swap in zip(loop.trace["error"][start:], loop.trace["swap"][start:]):
        if not math.isnan(error):
            errors[swap].append(error)
    if not errors[0] or not errors[1]:
        return math.inf
    return 1e12 * (sum(errors[1]) / len(errors[1]) - sum(errors[0]) / len(errors[0]))


def held(trace, start):
    return start is not None and start < len(trace) and held_from(trace, start)


def first(values):
    return values[0] if values else None


# ------------------------------------------------------------------------------
# 1 Integer lock from preset codes
# ------------------------------------------------------------------------------
@cocotb.test()
async def integer_lock(dut):
    params = nominal()
    loop = Loop(dut, params, seed=1)
    await loop.start(registers(params, float(INTEGER)))
    await loop.run(1200)

    injection = loop.injection_start()
    lock = first(loop.lock_rises())
    last = len(loop.trace["locked"])
    edges = edges_per_period(loop.trace["edges"], lock, last) if lock else []
    checks = [
        ("injection starts", injection is not None),
        ("locked rises within 200 cycles of injection", lock is not None and injection is not None
         and lock - injection <= 200),
        ("locked holds to the end", held(loop.trace["locked"], lock)),
        ("11 output edges in every period from lock on", edges == [11]),
        ("cal_fail stays low", not any(loop.trace["cal_fail"])),
    ]
    finish("integer_lock", checks,
           f"injection at {injection}, locked at {lock}, code {loop.trace['dac'][-1]}, "
           f"edges a period {edges}")


# ------------------------------------------------------------------------------
# 2 Fractional lock with calibration
# ------------------------------------------------------------------------------
R_TOLERANCE    = 2              # codes, about 4 ps of the redundant split at tt
G_SPREAD_CODES = 4


def half_period_errors(loop, params, fcw, start):
    """Half-period delay error in ps at every poll of g from start, with the
    R of the same update."""
    d0 = logic.RESET_VALUES[logic.DTC] & 0xff
    half_period_ps = 0.5e12 / (float(fcw) * params.f_ref_hz)

    # Split the words by R's level with its fractional bits, as the
    # requantizer does. R's integer part alone moves the taps by up to a code
    # that the design never applies.
    return [half_period_error_ps(params.dtc.fine_ps, params.dtc.coarse_ps,
                                 loop.trace["r_level"][cycle], value & 0x3ff, d0, half_period_ps,
                                 logic.R_BITS)
            for cycle, value in loop.polled[logic.GAIN] if cycle >= start]


@cocotb.test()
async def fractional_calibration(dut):
    # The part's DTC is 5 % slower than nominal and its inverted edge 30 ps
    # late. g and o start from their reset values and must move to their
    # targets. At 11.32 u changes by 0.36 or 0.64 of a half period, so the
    # dither never borrows and R keeps its reset, and g puts the half period
    # on the DTC through R's split.
    params = dtc_scaled(nominal(), 0.95, swap_offset_ps=30.0)
    settings = registers(nominal(), float(FRACTIONAL))
    r_ideal, g_ideal, o_ideal, o_tolerance = coefficients(params, FRACTIONAL)
    loop = Loop(dut, params, seed=2)
    await loop.start(settings)
    await loop.run(5000)

    lock = first(loop.lock_rises())
    last = len(loop.trace["locked"])
    tail = last - 2000
    g_mean, _ = settled(loop.gain(tail), 600, "g")
    o_mean, o_spread = settled(loop.offset(tail), 600, "o")
    r_mean, _ = settled(loop.trace["r"], 2000, "R")

    # g's best code moves with R, about 6 codes for each code of R here, so
    # it is judged in time: the DTC's delay over half a period must lie
    # within 1 % of it and spread at most 4 codes of g at the plant's step
    span_error, span_spread = settled(half_period_errors(loop, params, FRACTIONAL, tail), 600,
                                      "half-period error")
    half_period_ps = 0.5e12 / (float(FRACTIONAL) * params.f_ref_hz)
    span_limit = G_SPREAD_CODES * 0.5e12 / (float(FRACTIONAL) * params.f_ref_hz) / g_ideal
    miscount = count_error(loop.trace["edges"][lock:], FRACTIONAL) if lock else None
    misalignment = swap_misalignment_ps(loop, tail)
    checks = [
        ("locked rises", lock is not None),
        ("locked holds to the end", held(loop.trace["locked"], lock)),
        ("calibration runs", "calibrate" in loop.states()),
        ("the DTC's delay over half a period settles within 1 % of it",
         abs(span_error) <= 0.01 * half_period_ps),
        (f"the DTC's delay over half a period settled within {span_limit:.1f} ps",
         span_spread <= span_limit),
        ("o settles near the plant's offset", abs(o_mean - o_ideal) <= o_tolerance),
        ("o settled within 3 codes", o_spread <= 3),
        ("R keeps its reset, since the dither never borrows here",
         r_mean == logic.RESET_VALUES[logic.DTC] >> 8),
        ("swapped and unswapped injections align within 8 ps", abs(misalignment) <= 8),
        ("output edges after lock average FCW within one edge",
         miscount is not None and abs(miscount) <= 1),
        ("cal_fail stays low", not any(loop.trace["cal_fail"])),
    ]
    finish("fractional_calibration", checks,
           f"locked at {lock}; g {g_mean:.1f} against {g_ideal:.1f}, o {o_mean:.1f} against "
           f"{o_ideal:.1f} +- {o_tolerance:.1f}, R {r_mean:.1f} against {r_ideal:.1f}; half-period "
           f"delay error {span_error:.1f} ps, spread {span_spread:.1f} ps; swapped "
           f"minus unswapped error {misalignment:.1f} ps; edge count error "
           f"{float(miscount or 0):.2f}")


# ------------------------------------------------------------------------------
# 3 Calibration that can't succeed
# ------------------------------------------------------------------------------
@cocotb.test()
async def calibration_fail(dut):
    # Half the DTC gain asks for g near 1160, above the 10-bit coefficient.
    params = dtc_scaled(nominal(), 0.5)
    settings = registers(nominal(), float(FRACTIONAL))
    _, g_ideal, _, _ = coefficients(params, FRACTIONAL)
    loop = Loop(dut, params, seed=3)
    await loop.start(settings)
    await loop.run(20000)

    fail = first(rises(loop.trace["cal_fail"], "cal_fail"))
    after = loop.gain(fail + 3) if fail else []
    offsets = loop.offset(fail + 3) if fail else []
    checks = [
        ("the plant's gain is out of reach", g_ideal > 1023),
        ("cal_fail rises", fail is not None),
        ("cal_fail holds to the end", held(loop.trace["cal_fail"], fail)),
        ("g rests at its rail", bool(after) and after[0] == 1023),
        ("g holds after cal_fail", len(set(after)) == 1 and len(after) > 1000),
        ("o holds after cal_fail", len(set(offsets)) == 1 and len(offsets) > 1000),
    ]
    finish("calibration_fail", checks,
           f"plant gain {g_ideal:.0f}; cal_fail at {fail}, g after it {sorted(set(after))}, "
           f"o after it {sorted(set(offsets))}")


# ------------------------------------------------------------------------------
# 4 Loss of lock and relock after a frequency step
# ------------------------------------------------------------------------------
@cocotb.test()
async def relock(dut):
    params = nominal()
    loop = Loop(dut, params, seed=4)
    await loop.start(registers(params, float(FRACTIONAL)))
    await loop.run(800)

    # A step of 80 LSB in the code under injection, as a supply step would give
    step_cycle = loop.cycle
    before = loop.trace["dac"][-1]
    loop.plant.tuning.offset_lsb += 80
    await loop.run(1600)

    lock = first(loop.lock_rises())
    lost = first(loop.lock_falls(step_cycle))
    relocked = first(loop.lock_rises(lost)) if lost else None
    checks = [
        ("locked before the step", lock is not None and held(loop.trace["locked"][:step_cycle], lock)),
        ("locked falls after the step", lost is not None and lost - step_cycle <= 200),
        ("locked rises again", relocked is not None),
        ("locked holds to the end", held(loop.trace["locked"], relocked)),
        ("the code follows the step", abs(loop.trace["dac"][-1] - before - 80) <= 8),
    ]
    finish("relock", checks,
           f"locked at {lock}, step at {step_cycle}, lost at {lost}, relocked at {relocked}, "
           f"code {before} to {loop.trace['dac'][-1]}")


# ------------------------------------------------------------------------------
# 5 Slow drift while locked
# ------------------------------------------------------------------------------
@cocotb.test()
async def slow_drift(dut):
    params = nominal()
    loop = Loop(dut, params, seed=5)
    await loop.start(registers(params, float(FRACTIONAL)))
    await loop.run(600)

    # 48 LSB over 12000 cycles, one LSB every 250 cycles
    drift_start = loop.cycle
    before = loop.trace["dac"][-1]

    def drift(loop):
        loop.plant.tuning.offset_lsb += 48 / 12000

    await loop.run(12000, each=drift)
    await loop.run(400)

    lock = first(loop.lock_rises())
    checks = [
        ("locked before the drift", lock is not None and lock < drift_start),
        ("no loss of lock", held(loop.trace["locked"], lock)),
        ("the code follows the drift", abs(loop.trace["dac"][-1] - before - 48) <= 6),
        ("no band change", len(set(loop.trace["band"][lock:])) == 1 if lock else False),
    ]
    finish("slow_drift", checks,
           f"locked at {lock}, code {before} to {loop.trace['dac'][-1]} over 12000 cycles, "
           f"losses {len(loop.lock_falls())}")


# ------------------------------------------------------------------------------
# 6 Frequency word written while locked
# ------------------------------------------------------------------------------
@cocotb.test()
async def fcw_write(dut):
    params = nominal()
    settings = registers(params, float(FRACTIONAL))
    settings[logic.SEARCH] = SEARCH_SHIFT << 12 | settings[logic.SEARCH] & 0x1ff
    loop = Loop(dut, params, seed=6)
    await loop.start(settings)
    await loop.run(600)

    # New word through the band search
    new_fcw = Fraction(43, 4)
    loop.write(logic.CONTROL, settings[logic.CONTROL] & ~2)
    loop.write_fcw(new_fcw)
    await loop.run(3)
    written = loop.written[logic.FCW_HIGH][-1]
    await loop.run(7000)

    lock = first(loop.lock_rises())
    off = first([k for k in falls(loop.trace["inj_en"], "inj_en") if k > written])
    lost = first(loop.lock_falls(written))
    relocked = first(loop.lock_rises(written))
    searched = sum(1 for state in loop.states(written) if state == "search")
    last = len(loop.trace["edges"])
    miscount = count_error(loop.trace["edges"][last - 1024:], new_fcw)
    checks = [
        ("locked before the write", lock is not None and lock < written),
        ("injection off right after the write", off is not None and off - written <= 3),
        ("locked falls with injection", lost is not None and lost - written <= 3),
        ("the band search runs", searched > 0),
        ("locked rises again", relocked is not None),
        ("locked holds to the end", held(loop.trace["locked"], relocked)),
        ("output edges average the new FCW within one edge", abs(miscount) <= 1),
    ]
    finish("fcw_write", checks,
           f"locked at {lock}, FCW 10.75 written at {written}, injection off at {off}, "
           f"relocked at {relocked} in band {loop.trace['band'][-1]} code {loop.trace['dac'][-1]}")


# ------------------------------------------------------------------------------
# 7 Start 64 LSB off the lock code
# ------------------------------------------------------------------------------
# The first lock stage held within 150 cycles of injection, and the second
# stage needs the code steady over the 64 updates before locked rises
START_OFF_CYCLES = 150 + 64


@cocotb.test()
async def start_off(dut):
    params = nominal()
    band, _ = presets(params, float(FRACTIONAL))
    target = lock_code(params, band, FRACTIONAL)
    checks, notes = [], []
    for number, offset in enumerate((64, -64)):
        settings = registers(params, float(FRACTIONAL), band=band, dac=int(round(target + offset)))
        loop = Loop(dut, params, seed=70 + number)
        await loop.start(settings)
        await loop.run(800)

        injection = loop.injection_start()
        lock = first(loop.lock_rises())
        checks += [
            (f"locked rises within {START_OFF_CYCLES} cycles of injection from {offset:+d} LSB",
             lock is not None and injection is not None
             and lock - injection <= START_OFF_CYCLES),
            (f"locked holds to the end from {offset:+d} LSB", held(loop.trace["locked"], lock)),
            (f"code within 4 LSB of the lock code from {offset:+d} LSB",
             abs(loop.trace["dac"][-1] - target) <= 4),
        ]
        notes.append(f"{offset:+d} LSB: code {loop.trace['dac'][injection]} at injection "
                     f"({injection}), locked at {lock}, code {loop.trace['dac'][-1]} "
                     f"against {target:.1f}")
    finish("start_off", checks, "; ".join(notes))


# ------------------------------------------------------------------------------
# 8 DAC end reached
# ------------------------------------------------------------------------------
@cocotb.test()
async def dac_end(dut):
    # Preset a band in which the lock code lies past the top of the DAC, with
    # the next faster band able to hold it.
    params = nominal()
    codes = {band: lock_code(params, band, INTEGER) for band in range(16)}
    band = first([band for band in range(1, 16)
                  if logic.PIN_HIGH + 8 < codes[band] < 800 and 64 < codes[band - 1] < 448])
    settings = registers(params, float(INTEGER), band=band, dac=480)
    settings[logic.SEARCH] = SEARCH_SHIFT << 12 | settings[logic.SEARCH] & 0x1ff
    loop = Loop(dut, params, seed=8)
    await loop.start(settings)
    await loop.run(4500)

    dac, bands = loop.trace["dac"], loop.trace["band"]
    pinned = first([k for k in range(len(dac)) if dac[k] >= logic.PIN_HIGH and bands[k] == band])
    moved = first([k for k in range(len(bands)) if bands[k] != band and loop.trace["inj_en"][k]])
    lock = first(loop.lock_rises())
    searched = pinned is not None and "search" in loop.states(pinned)
    checks = [
        ("a band with its lock code past the DAC end exists", band is not None),
        ("the integrator reaches the top end", pinned is not None),
        ("the band search reruns", searched),
        ("the search moves one band faster", moved is not None and bands[moved] == band - 1),
        ("locked rises after the move", lock is not None and moved is not None and lock > moved),
        ("locked holds to the end", held(loop.trace["locked"], lock)),
        ("the final code is clear of both ends", logic.PIN_LOW < dac[-1] < logic.PIN_HIGH),
    ]
    finish("dac_end", checks,
           f"preset band {band} (lock code {codes.get(band, math.nan):.0f}), top end at {pinned}, "
           f"band {bands[-1]} code {dac[-1]} from {moved}, locked at {lock}")


# ------------------------------------------------------------------------------
# 9 New word carried while locked
# ------------------------------------------------------------------------------
RELOCK_CYCLES = 1000            # 25 us
CAPTURE_LATENCY = 16            # periods a ring may stay locked outside capture
SUPPLY_TAU_S = 1.6e-6


@cocotb.test()
async def fcw_carry(dut):
    params = nominal()
    settings = registers(params, 11.25)
    settings[logic.SEARCH] = SEARCH_SHIFT << 12 | settings[logic.SEARCH] & 0x1ff
    loop = Loop(dut, params, seed=9)
    await loop.start(settings)
    await loop.run(600)

    # 10.1 rounded to the word's 2^-16 steps
    new_fcw = Fraction(round(Fraction(101, 10) * 2**16), 2**16)
    loop.write_fcw(new_fcw)
    await loop.run(2)
    written = loop.written[logic.FCW_HIGH][-1]
    await loop.run(7000)

    lock = first(loop.lock_rises())
    off = first([k for k in falls(loop.trace["inj_en"], "inj_en") if k > written])
    lost = first(loop.lock_falls(written))
    relocked = first(loop.lock_rises(written))
    searched = sum(1 for state in loop.states(written) if state == "search")
    last = len(loop.trace["edges"])
    miscount = count_error(loop.trace["edges"][last - 1024:], new_fcw)
    band = loop.trace["band"][-1]
    checks = [
        ("locked before the write", lock is not None and lock < written),
        ("injection off right after the write", off is not None and off - written <= 3),
        ("locked falls with injection", lost is not None and lost - written <= 3),
        ("locked rises again within 25 us", relocked is not None
         and relocked - written <= RELOCK_CYCLES),
        ("locked holds to the end", held(loop.trace["locked"], relocked)),
        ("output edges average the new FCW within one edge", abs(miscount) <= 1),
    ]
    relock_us = (relocked - written) * 1e6 / params.f_ref_hz if relocked else math.nan
    finish("fcw_carry", checks,
           f"locked at {lock} in band {loop.trace['band'][written]} code "
           f"{loop.trace['dac'][written]}, FCW {float(new_fcw):.4f} written at {written}, "
           f"band search {'ran' if searched else 'not run'}, relocked after {relock_us:.1f} us "
           f"in band {band} code {loop.trace['dac'][-1]} (lock code "
           f"{lock_code(params, band, new_fcw):.1f})")


# ------------------------------------------------------------------------------
# 10, 11 Supply steps while locked
# ------------------------------------------------------------------------------
def outside_capture(loop, start):
    """Per period from start: the injection pulls less than half of the error."""
    return [not math.isnan(error) and loop.plant.pull_share_at(error) < 0.5
            for error in loop.trace["error"][start:]]


def longest_locked_outside(loop, start):
    longest = length = 0
    for locked, outside in zip(loop.trace["locked"][start:], outside_capture(loop, start)):
        length = length + 1 if locked and outside else 0
        longest = max(longest, length)
    return longest


async def supply_step(dut, name, ring_pct, seed):
    """The supply steps while locked, and the ring moves ring_pct through the
    first-order reference filter of the regulator."""
    params = nominal()
    band, _ = presets(params, float(FRACTIONAL))
    loop = Loop(dut, params, seed=seed)
    await loop.start(registers(params, float(FRACTIONAL)))
    await loop.run(600)

    step_cycle = loop.cycle
    before = loop.trace["dac"][-1]
    scale = 1 + ring_pct / 100

    def supply(loop):
        elapsed = (loop.cycle - step_cycle) / params.f_ref_hz
        loop.plant.frequency_scale = 1 + (scale - 1) * (1 - math.exp(-elapsed / SUPPLY_TAU_S))

    await loop.run(3000, each=supply)

    target = Tuning(params.ring).code(band, float(FRACTIONAL) * params.f_ref_hz / scale,
                                      injected=True)
    lock = first(loop.lock_rises())
    losses = loop.lock_falls(step_cycle)
    relocks = [first(loop.lock_rises(lost)) for lost in losses]
    slowest = max((relock - lost for lost, relock in zip(losses, relocks) if relock),
                  default=0)
    outside = outside_capture(loop, step_cycle)
    longest = longest_locked_outside(loop, step_cycle)
    searched = "search" in loop.states(step_cycle)
    errors = [abs(error) for error in loop.trace["error"][step_cycle:] if not math.isnan(error)]
    checks = [
        ("locked before the step", lock is not None and lock < step_cycle),
        (f"locked falls within {CAPTURE_LATENCY} periods outside capture",
         longest <= CAPTURE_LATENCY),
        ("every loss relocks within 25 us", all(relock is not None for relock in relocks)
         and slowest <= RELOCK_CYCLES),
        ("locked at the end", loop.trace["locked"][-1] == 1),
        ("no band search", not searched),
        ("the code follows the ring", abs(loop.trace["dac"][-1] - target) <= 8),
    ]
    finish(name, checks,
           f"locked at {lock}, step at {step_cycle}, code {before} to {loop.trace['dac'][-1]} "
           f"against {target:.1f}; largest error {1e12 * max(errors, default=0):.0f} ps, "
           f"{sum(outside)} periods outside capture, longest locked outside {longest}; "
           f"losses {len(losses)}, slowest relock {slowest} periods")


@cocotb.test()
async def supply_step_5pct(dut):
    # A 5 % rise moves the ring 6 % faster
    await supply_step(dut, "supply_step_5pct", 6.0, seed=10)


@cocotb.test()
async def supply_step_2p5pct(dut):
    # A 2.5 % fall moves the ring 3 % slower
    await supply_step(dut, "supply_step_2p5pct", -3.0, seed=11)


# ------------------------------------------------------------------------------
# 12 to 14 Time-offset compensation
# ------------------------------------------------------------------------------
SS_LSB_PS = 5.9                 # time drift of one DAC LSB a period at ss
SS_TRIM_STEP_PS = 6.0


def detection_offset(params, offset_ps, step_ps=None):
    """The part with its TDC deciding offset_ps late at trim 0."""
    step = params.tdc.trim_step_ps if step_ps is None else step_ps
    tdc = dataclasses.replace(params.tdc, detection_offset_ps=offset_ps, trim_step_ps=step)
    return dataclasses.replace(params, tdc=tdc)


def null_trim(params):
    """Trim code at which the TDC decides on the unmoved grid point."""
    return -params.tdc.detection_offset_ps / params.tdc.trim_step_ps


def lsb_ps(params, fcw):
    """Time drift over a reference period of one DAC LSB at the lock code."""
    band, dac = presets(params, float(fcw))
    tuning = Tuning(params.ring)
    f_hz = tuning.frequency_hz(band, dac, True)
    step_hz = tuning.frequency_hz(band, dac + 1, True) - f_hz
    return 1e12 * step_hz / f_hz / params.f_ref_hz


def dac_gain_scaled(params, scale):
    """Every band's DAC slope scaled about its middle code."""
    tuning = Tuning(params.ring)
    rows = []
    for band, code, f_hz in params.ring.tuning_band_dac_hz:
        middle = tuning.frequency_hz(int(band), 255.5)
        rows.append([band, code, middle + scale * (f_hz - middle)])
    return dataclasses.replace(params, ring=dataclasses.replace(params.ring, tuning_band_dac_hz=rows))


def residual_jump_ps(loop, start):
    """Mean time error of the injections from start on that follow an injection."""
    errors = [error for k, error in enumerate(loop.trace["error"][start:], start)
              if not math.isnan(error) and loop.trace["skip_n"][k - 1]]
    return 1e12 * sum(errors) / len(errors) if errors else math.nan


def trim_range(loop, start):
    trims = loop.trace["trim"][start:]
    return (min(trims), max(trims)) if trims else (None, None)


def skips_between(loop, first, last):
    """Updates from first to last that hold skip_n low."""
    return [k for k in range(first, last) if not loop.trace["skip_n"][k]]


@cocotb.test()
async def compensation_from_rail(dut):
    # The TDC decides 100 ps early at trim 0, so the trim must add 100 ps,
    # 22.2 codes of 4.5 ps; it starts at 63, the end farther from that.
    params = detection_offset(nominal(), -100.0)
    settings = registers(params, float(INTEGER))
    settings[logic.TRIM] = 63 << 8 | settings[logic.TRIM] & 0xff
    loop = Loop(dut, params, seed=12)
    await loop.start(settings)
    await loop.run(5000)

    target = null_trim(params)
    injection = loop.injection_start()
    lock = first(loop.lock_rises())
    last = len(loop.trace["trim"])
    tail = last - 1000
    trim_mean, _ = settled(loop.trace["trim"], 1000, "trim")
    low, high = trim_range(loop, tail)
    jump = residual_jump_ps(loop, tail)
    walk = skips_between(loop, injection or 0, lock or 0)
    after = skips_between(loop, lock or last, last)
    checks = [
        ("locked rises", lock is not None),
        ("the trim is at 63 when injection starts",
         injection is not None and loop.trace["trim"][injection] == 63),
        ("the second stage skips before lock", len(walk) >= 30),
        ("the trim is within 2 codes of the null when locked rises",
         lock is not None and abs(loop.trace["trim"][lock] - target) <= 2),
        ("injections are skipped after lock", len(after) >= 0.9 * (last - (lock or last)) / 16),
        ("locked holds to the end", held(loop.trace["locked"], lock)),
        ("the trim settles within a code of the null", abs(trim_mean - target) <= 1),
        ("the settled trim stays within 2 codes of the null",
         low is not None and abs(low - target) <= 2 and abs(high - target) <= 2),
        ("cal_fail stays low", not any(loop.trace["cal_fail"])),
    ]
    finish("compensation_from_rail", checks,
           f"locked at {lock} with trim {loop.trace['trim'][lock] if lock else None}; trim "
           f"settled at {trim_mean:.2f} ({low} to {high}) against {target:.2f}; residual jump "
           f"{jump:.1f} ps; {len(walk)} skips before lock, {len(after)} after")


@cocotb.test()
async def compensation_noisy_ss(dut):
    # One DAC LSB moves the edge 5.9 ps a period and one trim code 6 ps, as
    # at ss; the TDC decides 50 ps early at trim 0 and the run is long. The
    # trim starts 8 codes above its null.
    base = nominal()
    params = dac_gain_scaled(base, SS_LSB_PS / lsb_ps(base, FRACTIONAL))
    params = detection_offset(params, -50.0, SS_TRIM_STEP_PS)
    target = null_trim(params)
    settings = registers(params, float(FRACTIONAL))
    preset = round(target) + 8
    settings[logic.TRIM] = preset << 8 | settings[logic.TRIM] & 0xff
    loop = Loop(dut, params, seed=13)
    await loop.start(settings)
    await loop.run(21000)

    injection = loop.injection_start()
    lock = first(loop.lock_rises())
    last = len(loop.trace["trim"])
    settle = lock + 2000 if lock is not None else last
    low, high = trim_range(loop, settle)
    losses = loop.lock_falls()
    jump = residual_jump_ps(loop, settle)
    after = skips_between(loop, lock or last, last)
    checks = [
        ("the plant's LSB is 5.9 ps a period", abs(lsb_ps(params, FRACTIONAL) - SS_LSB_PS) < 0.1),
        ("the trim starts at least 7 codes from the null",
         injection is not None and abs(loop.trace["trim"][injection] - target) >= 7),
        ("locked rises", lock is not None),
        ("the trim is within 3 codes of the null when locked rises",
         lock is not None and abs(loop.trace["trim"][lock] - target) <= 3),
        ("no loss of lock over 20000 cycles", held(loop.trace["locked"], lock)
         and len(loop.trace["locked"]) - lock >= 20000),
        ("injections are skipped after lock", len(after) >= 0.9 * (last - (lock or last)) / 16),
        ("no cal_fail", not any(loop.trace["cal_fail"])),
        ("the trim stays within 2 codes of the null",
         low is not None and abs(low - target) <= 2 and abs(high - target) <= 2),
        ("the search never runs", "search" not in loop.states(lock or 0)),
    ]
    finish("compensation_noisy_ss", checks,
           f"trim preset {preset} against a null of {target:.2f}; locked at {lock} with trim "
           f"{loop.trace['trim'][lock] if lock else None}, losses {len(losses)}; trim {low} to "
           f"{high} after {settle}; {len(after)} skips after lock; residual jump {jump:.1f} ps; "
           f"cal_fail {'rose' if any(loop.trace['cal_fail']) else 'low'}")


@cocotb.test()
async def compensation_out_of_reach(dut):
    # The TDC decides 60 ps late even at trim 0, so the second stage walks
    # the trim to 0, and 4 readings there raise locked and cal_fail together.
    params = detection_offset(nominal(), 60.0)
    settings = registers(params, float(INTEGER))
    settings[logic.TRIM] = 8 << 8 | settings[logic.TRIM] & 0xff
    loop = Loop(dut, params, seed=14)
    await loop.start(settings)
    await loop.run(1500)

    lock = first(loop.lock_rises())
    trims, flags = loop.trace["trim"], loop.trace["locked"]
    railed = first([k for k in range(len(trims)) if trims[k] == 0])
    fail = first(rises(loop.trace["cal_fail"], "cal_fail"))
    at_rail = skips_between(loop, railed or 0, lock or 0) if railed is not None else []
    after = trims[fail:] if fail is not None else []
    checks = [
        ("the null lies outside the trim's span", null_trim(params) < 0),
        ("locked rises", lock is not None),
        ("cal_fail rises", fail is not None),
        ("locked and cal_fail rise at the same update", lock is not None and lock == fail),
        ("the trim reaches 0 before lock", railed is not None and lock is not None
         and railed < lock),
        ("at least 4 skips with the trim at 0 before lock", len(at_rail) >= 4),
        ("the trim stays at 0", railed is not None and set(trims[railed:]) == {0}),
        ("cal_fail holds to the end", held(loop.trace["cal_fail"], fail)),
        ("the trim holds after cal_fail", len(set(after)) == 1 and len(after) > 500),
        ("locked holds to the end", held(flags, lock)),
    ]
    finish("compensation_out_of_reach", checks,
           f"trim at 0 from {railed}, {len(at_rail)} skips there, locked at {lock}, cal_fail "
           f"at {fail}, residual jump {residual_jump_ps(loop, len(trims) - 500):.1f} ps")


# ------------------------------------------------------------------------------
# 15 to 20 Lock from start phases
# ------------------------------------------------------------------------------
# One DAC LSB moves the ring this far over a reference period at each corner
CORNER_LSB_PS = {"tt": 14.8, "ss": 7.5, "ff": 23.2}

# The trim preset is the settled trim at tt, so at ss and ff the null lies
# some codes away; architecture section 6 allows up to about 20
CORNER_TRIM_CODES = {"tt": 0, "ss": -16, "ff": 16}

PRESET_ERROR = 0.013            # of the lock frequency
PHASES = 20
LOCK_LIMIT = 1000               # updates, 25 us, from the release of reset
LOCK_HOLD = 256                 # updates of locked that end a phase's run
LOCK_TOLERANCE = 8              # LSB from the settled code
STATIC_WINDOW = 64
STATIC_LIMIT_PS = 15.0


async def run_to_lock(loop):
    """Runs until locked has held for LOCK_HOLD updates, or to LOCK_LIMIT plus
    LOCK_HOLD updates without that."""
    while len(loop.trace["locked"]) < LOCK_LIMIT + LOCK_HOLD:
        await loop.run(16)
        tail = loop.trace["locked"][-LOCK_HOLD:]
        if len(tail) == LOCK_HOLD and all(tail):
            return


async def start_phases(dut, name, corner, sign, seed):
    """Presets 1.3 % fast (sign 1) or slow (sign -1) at the corner's DAC gain,
    over PHASES start phases spread over one ring period."""
    base = nominal()
    params = dac_gain_scaled(base, CORNER_LSB_PS[corner] / lsb_ps(base, FRACTIONAL))
    band, _ = presets(params, float(FRACTIONAL))
    target = lock_code(params, band, FRACTIONAL)
    offset = sign * PRESET_ERROR * 1e12 / params.f_ref_hz / lsb_ps(params, FRACTIONAL)
    settings = registers(params, float(FRACTIONAL), band=band, dac=int(round(target + offset)))
    trim = (settings[logic.TRIM] >> 8) + CORNER_TRIM_CODES[corner]
    settings[logic.TRIM] = trim << 8 | settings[logic.TRIM] & 0xff
    period = 1 / (float(FRACTIONAL) * params.f_ref_hz)

    wrong, late, static, notes = [], [], [], []
    for phase in range(PHASES):
        start_error = ((phase / PHASES + 0.5) % 1 - 0.5) * period
        loop = Loop(dut, params, seed=seed + phase, start_error_s=start_error)
        await loop.start(settings)
        await run_to_lock(loop)

        codes, flags = loop.trace["dac"], loop.trace["locked"]
        settled_code, _ = settled(codes, 64, "dac")
        falsely = false_locks(flags, codes, settled_code, LOCK_TOLERANCE)
        lock = true_lock(flags, codes, settled_code, LOCK_TOLERANCE)
        rise = first(loop.lock_rises())
        if falsely:
            wrong.append(phase)
        if lock is None or lock >= LOCK_LIMIT:
            late.append(phase)
        note = (f"phase {phase}: locked at {rise}, lock at {lock}"
                + (f", {len(falsely)} updates falsely locked" if falsely else ""))
        if corner == "ss" and rise is not None:
            follows = [1] + loop.trace["skip_n"][:-1]
            try:
                static.append(worst(static_errors_ps(loop.trace["error"], follows, rise,
                                                     STATIC_WINDOW)))
            except ValueError as error:
                static.append(math.inf)
                note += f", no static error ({error})"
            note += f", static error {static[-1]:+.1f} ps"
        notes.append(note)

    checks = [
        (f"locked never high with the code more than {LOCK_TOLERANCE} LSB off (phases {wrong})",
         not wrong),
        (f"lock within 25 us of the release of reset (phases {late})", not late),
    ]
    if corner == "ss":
        checks.append((f"static error within {STATIC_LIMIT_PS:.0f} ps from the rise of locked",
                       len(static) == PHASES and all(abs(value) <= STATIC_LIMIT_PS
                                                     for value in static)))
    finish(name, checks,
           f"preset {offset:+.1f} LSB from {target:.1f}, trim preset {trim}; " + "; ".join(notes))


@cocotb.test()
async def start_fast_tt(dut):
    await start_phases(dut, "start_fast_tt", "tt", 1, seed=1500)


@cocotb.test()
async def start_slow_tt(dut):
    await start_phases(dut, "start_slow_tt", "tt", -1, seed=1600)


@cocotb.test()
async def start_fast_ss(dut):
    await start_phases(dut, "start_fast_ss", "ss", 1, seed=1700)


@cocotb.test()
async def start_slow_ss(dut):
    await start_phases(dut, "start_slow_ss", "ss", -1, seed=1800)


@cocotb.test()
async def start_fast_ff(dut):
    await start_phases(dut, "start_fast_ff", "ff", 1, seed=1900)


@cocotb.test()
async def start_slow_ff(dut):
    await start_phases(dut, "start_slow_ff", "ff", -1, seed=2000)


# ------------------------------------------------------------------------------
# 21 Calibration from reset at the ss and ff DTC steps
# ------------------------------------------------------------------------------
DTC_CORNERS = {"ss": (3.5, 255.0), "ff": (1.33, 127.0)}    # fine and coarse step, ps
CORNER_FCW = Fraction(111, 10)
CALIBRATION_CYCLES = 5000
SWAP_LIMIT_PS = 8.0


@cocotb.test()
async def calibration_dtc_corners(dut):
    # The plant's DTC tables scaled to the fine and coarse steps of each
    # corner. DTC, GAIN and OFFSET stay at their reset values, so the
    # calibration finds R, g and o itself.
    word = Fraction(round(CORNER_FCW * 2**16), 2**16)
    checks, notes = [], []
    for number, (corner, (fine_ps, coarse_ps)) in enumerate(DTC_CORNERS.items()):
        params = dtc_stepped(nominal(), fine_ps, coarse_ps)
        r_ideal, g_ideal, _, _ = coefficients(params, word)
        loop = Loop(dut, params, seed=2100 + number)
        await loop.start(registers(params, float(word)))
        await loop.run(CALIBRATION_CYCLES)

        lock = first(loop.lock_rises())
        tail = len(loop.trace["locked"]) - 2000
        misalignment = swap_misalignment_ps(loop, tail)
        g_mean, _ = settled(loop.gain(tail), 600, "g")
        r_mean, _ = settled(loop.trace["r"], 2000, "R")
        checks += [
            (f"{corner}: the plant's R and g lie within the coefficients' ranges",
             logic.R_LOW <= r_ideal <= logic.R_HIGH and g_ideal <= 1023),
            (f"{corner}: locked rises within 25 us", lock is not None and lock < LOCK_LIMIT),
            (f"{corner}: locked holds to the end", held(loop.trace["locked"], lock)),
            (f"{corner}: swapped and unswapped injections align within {SWAP_LIMIT_PS:.0f} ps",
             abs(misalignment) <= SWAP_LIMIT_PS),
            (f"{corner}: cal_fail stays low", not any(loop.trace["cal_fail"])),
        ]
        notes.append(f"{corner}: locked at {lock}, g {g_mean:.1f} against {g_ideal:.1f}, R "
                     f"{r_mean:.1f} against {r_ideal:.1f}, swapped minus unswapped error "
                     f"{misalignment:.1f} ps")
    finish("calibration_dtc_corners", checks, "; ".join(notes))


# ------------------------------------------------------------------------------
# R against the plant's coarse step
# ------------------------------------------------------------------------------
@cocotb.test()
async def calibration_r(dut):
    # R from its reset after 5000 updates, on fractional_calibration's plant
    # at 11.32 and on the corner steps of calibration_dtc_corners at 11.1
    plants = [("11.32", dtc_scaled(nominal(), 0.95, swap_offset_ps=30.0), FRACTIONAL, 2200)]
    word = Fraction(round(CORNER_FCW * 2**16), 2**16)
    for number, (corner, (fine_ps, coarse_ps)) in enumerate(DTC_CORNERS.items()):
        plants.append((f"{corner} 11.1", dtc_stepped(nominal(), fine_ps, coarse_ps), word,
                       2201 + number))
    checks, notes = [], []
    for name, params, fcw, seed in plants:
        r_ideal = coefficients(params, fcw)[0]
        loop = Loop(dut, params, seed=seed)
        await loop.start(registers(params, float(fcw)))
        await loop.run(CALIBRATION_CYCLES)
        r_mean, _ = settled(loop.trace["r"], 2000, "R")
        checks.append((f"{name}: R settles within {R_TOLERANCE} codes of the plant's coarse step",
                       abs(r_mean - r_ideal) <= R_TOLERANCE))
        notes.append(f"{name}: R {r_mean:.1f} against {r_ideal:.1f}")
    finish("calibration_r", checks, "; ".join(notes))

# ==============================================================================
# loop.py   controller against the plant, cycle by cycle
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from model import controller as logic
from model.plant import Plant, Tuning

D0_CODES     = 32
WAIT_CYCLES  = 4
LOCK_WINDOW  = 32
LOCK_CHANGES = 8
SEARCH_LOG2  = 11
LMS_STEPS    = 4 << 4 | 4     # o and g, 4/64 of a code
SKIP_PERIOD  = 16


@dataclass
class Record:
    time_error_s: np.ndarray
    t_inj_s:      np.ndarray
    tdc_q:        np.ndarray
    dac:          np.ndarray
    band:         np.ndarray
    swap:         np.ndarray
    inj_en:       np.ndarray
    locked:       np.ndarray
    cal_fail:     np.ndarray
    g:            np.ndarray
    o:            np.ndarray
    trim:         np.ndarray
    skip_n:       np.ndarray
    edges_s:      np.ndarray
    edge_cycle:   np.ndarray
    f_ref_hz:     float


# ------------------------------------------------------------------------------
# Register settings from the corner parameters
# ------------------------------------------------------------------------------
def presets(params, fcw):
    """(band, DAC code under injection) for fcw, the band whose code is most central."""
    tuning = Tuning(params.ring)
    f_hz = fcw * params.f_ref_hz
    codes = {band: tuning.code(band, f_hz, injected=True) for band in tuning.curves}
    band = min(codes, key=lambda b: abs(codes[b] - 255.5))
    return band, int(round(codes[band]))


def trim_settings(params, band, dac):
    """(trim preset, feed in 2^-5 LSB a trim code): the code that nulls the
    detection offset, and the trim step over the time error of one LSB."""
    tdc = params.tdc
    tuning = Tuning(params.ring)
    f_hz = tuning.frequency_hz(band, dac, True)
    step_hz = tuning.frequency_hz(band, dac + 1, True) - tuning.frequency_hz(band, dac, True)
    lsb_s = step_hz / f_hz / params.f_ref_hz
    preset = min(max(int(round(-tdc.detection_offset_ps / tdc.trim_step_ps)), 0), 63)
    feed = min(max(int(round(32e-12 * tdc.trim_step_ps / lsb_s)), 0), 255)
    return preset, feed


def registers(params, fcw, preset=True, calibrate=True, band=None, dac=None,
              skip_period=SKIP_PERIOD):
    dtc = params.dtc
    fine_step = dtc.fine_ps[-1] / (len(dtc.fine_ps) - 1)
    coarse_step = dtc.coarse_ps[-1] / (len(dtc.coarse_ps) - 1)
    half_period_ps = 0.5e12 / (fcw * params.f_ref_hz)
    if band is None or dac is None:
        band, dac = presets(params, fcw)
    word = int(round(fcw * 2 ** 16))
    offset = int(round(-dtc.swap_offset_ps / fine_step))
    tuning = Tuning(params.ring)
    step_hz = tuning.frequency_hz(band, dac + 1, True) - tuning.frequency_hz(band, dac, True)
    trim_preset, trim_feed = trim_settings(params, band, dac)
    return {
        logic.CONTROL:  1 | (2 if preset else 0) | (4 if calibrate else 0),
        logic.FCW_LOW:  word & 0xFFFF,
        logic.FCW_HIGH: word >> 16,
        logic.PRESET:   band << 9 | min(max(dac, 0), 511),
        logic.WAIT:     WAIT_CYCLES,
        logic.LOCK:     LOCK_CHANGES << 8 | LOCK_WINDOW,
        logic.SEARCH:   SEARCH_LOG2 << 12 | max(0, int(round(-params.ring.injected_offset_lsb))),
        logic.DTC:      int(round(coarse_step / fine_step)) << 8 | D0_CODES,
        logic.GAIN:     int(round(half_period_ps / fine_step)),
        logic.OFFSET:   offset & 0xFF,
        logic.STEP:     LMS_STEPS,
        logic.SLOPE:    min(int(round(64 * params.f_ref_hz / step_hz)), 0xFFFF),
        logic.LOCK_COUNT: skip_period << 8 | LOCK_WINDOW,
        logic.TRIM:     trim_preset << 8 | trim_feed,
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(params, fcw, cycles, preset=True, calibrate=True, seed=0, noise_mode="edges",
        start_error_s=None, controller=None, settings=None, detection_step=None):
    """Runs the loop for cycles reference periods from the release of reset.

    detection_step is (injection, seconds): from that injection on, counted
    from 0, the TDC decides later by seconds, as a trim step of ref_clk alone
    moves it."""
    settings = settings or registers(params, fcw, preset, calibrate)
    make = controller or logic.Controller
    control = make(dict(settings))
    plant = Plant(params, seed=seed, noise_mode=noise_mode, start_error_s=start_error_s)

    names = ("time_error_s", "t_inj_s", "tdc_q", "dac", "band", "swap", "inj_en", "locked",
             "cal_fail", "g", "o", "trim", "skip_n")
    columns = {name: np.zeros(cycles) for name in names}
    edges, owners = [], []
    outputs = control.outputs()
    injections = 0
    for k in range(cycles):
        injecting = bool(outputs.en and outputs.inj_en and outputs.skip_n)
        if detection_step is not None and injecting and injections == detection_step[0]:
            plant.detection_shift_s = detection_step[1]
        injections += injecting
        tdc_q, divq, error, period_edges = plant.step(outputs)
        columns["time_error_s"][k] = error
        columns["tdc_q"][k] = tdc_q
        columns["t_inj_s"][k] = plant.t_inj
        for name in ("dac", "band", "swap", "inj_en", "g", "o", "trim", "skip_n"):
            columns[name][k] = getattr(outputs, name)
        edges.append(period_edges)
        owners.append(np.full(period_edges.size, k))
        outputs = control.step(tdc_q, divq)
        columns["locked"][k] = outputs.locked
        columns["cal_fail"][k] = outputs.cal_fail

    return Record(edges_s=np.concatenate(edges), edge_cycle=np.concatenate(owners),
                  f_ref_hz=params.f_ref_hz, **columns)


def first_lock(record):
    """Cycle after which locked first rose, or None."""
    rises = np.flatnonzero(record.locked > 0)
    return int(rises[0]) if rises.size else None


# ------------------------------------------------------------------------------
# Comparison with the transistor loop
# ------------------------------------------------------------------------------
def step_response(params, fcw, band, dac, time_error_s, cycles, seed=0, noise_mode="off",
                  controller=None, overrides=None, detection_step=None, trim=None, gear_hold=False):
    """Per-injection time error (ring edge minus injected edge, s) from a
    loop state: the band and DAC code, the trim code (the registers' preset
    by default) and the time error that the first injection sees.

    The entries follow the injections that the logic enables, the first one
    included. The compensation is off, as in the transistor loop's integer
    run. gear_hold keeps the tracking step at 1 LSB, as in a transistor run
    with the gear held. overrides is a dict of register values (address:
    value) laid over these settings, and detection_step moves the decision
    point as in run().
    """
    settings = registers(params, fcw, preset=True, calibrate=False, band=band, dac=dac,
                         skip_period=0)
    if gear_hold:
        settings[logic.CONTROL] |= 8
    if trim is not None:
        if not 0 <= trim <= 63:
            raise ValueError(f"trim code {trim} lies outside 0 to 63")
        settings[logic.TRIM] = trim << 8 | settings[logic.TRIM] & 0xff
    settings.update(overrides or {})
    # two synchroniser updates, the wait and the start sequence come first
    record = run(params, fcw, cycles + settings[logic.WAIT] + 16, seed=seed, noise_mode=noise_mode,
                 start_error_s=time_error_s, controller=controller, settings=settings,
                 detection_step=detection_step)
    injected = np.flatnonzero(record.inj_en > 0)
    if injected.size < cycles:
        raise RuntimeError("the logic enabled fewer injections than asked for")
    return record.time_error_s[injected[:cycles]]


def settled(record, start):
    """Edges of the record from cycle start on."""
    keep = record.edge_cycle >= start
    return record.edges_s[keep]


def lock_time_s(record):
    cycle = first_lock(record)
    return math.inf if cycle is None else (cycle + 1) / record.f_ref_hz

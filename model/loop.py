# ==============================================================================
# loop.py   controller against the plant, cycle by cycle
# ==============================================================================
import math
import operator
from dataclasses import dataclass

import numpy as np

from model import controller as logic
from model.plant import Plant, Tuning

WAIT_CYCLES  = 4
LOCK_WINDOW  = 32
LOCK_CHANGES = 8
SEARCH_LOG2  = 11
LMS_STEPS    = 4 << 4 | 4     # o and g, 4/64 of a code
SKIP_PERIOD  = 16
WALK_PERIOD  = 4              # skips of the second lock stage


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


def user_registers(params, fcw, preset=True, calibrate=True, band=None, dac=None):
    """The configuration that the README gives a user: CONTROL, the word and
    the preset codes, every other register at its reset value."""
    if band is None or dac is None:
        band, dac = presets(params, fcw)
    word = int(round(fcw * 2 ** 16))
    return {
        logic.CONTROL:  1 | (2 if preset else 0) | (4 if calibrate else 0),
        logic.FCW_LOW:  word & 0xFFFF,
        logic.FCW_HIGH: word >> 16,
        logic.PRESET:   band << 9 | min(max(dac, 0), 511),
    }


def registers(params, fcw, preset=True, calibrate=True, band=None, dac=None,
              skip_period=SKIP_PERIOD):
    """user_registers with the benches' own settings of the lock, the search,
    the compensation and the carry. DTC, GAIN and OFFSET keep their reset
    values, so the logic's calibration finds R, g and o itself."""
    if band is None or dac is None:
        band, dac = presets(params, fcw)
    tuning = Tuning(params.ring)
    step_hz = tuning.frequency_hz(band, dac + 1, True) - tuning.frequency_hz(band, dac, True)
    trim_preset, trim_feed = trim_settings(params, band, dac)
    settings = user_registers(params, fcw, preset, calibrate, band, dac)
    settings.update({
        logic.WAIT:     WAIT_CYCLES,
        logic.LOCK:     LOCK_CHANGES << 8 | LOCK_WINDOW,
        logic.SEARCH:   SEARCH_LOG2 << 12 | max(0, int(round(-params.ring.injected_offset_lsb))),
        logic.STEP:     WALK_PERIOD << 10 | LMS_STEPS,
        logic.SLOPE:    min(int(round(64 * params.f_ref_hz / step_hz)), 0xFFFF),
        logic.LOCK_COUNT: skip_period << 8 | LOCK_WINDOW,
        logic.TRIM:     trim_preset << 8 | trim_feed,
    })
    return settings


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
    """Cycle after which locked first rose, or None. The flag alone, so a
    false lock counts here; lock_time_s asks for more."""
    rises = np.flatnonzero(record.locked > 0)
    return int(rises[0]) if rises.size else None


# ------------------------------------------------------------------------------
# Held lock
# ------------------------------------------------------------------------------
LOCK_TOLERANCE_LSB = 8
LOCK_TAIL          = 400


def _series(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what}: not numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what}: needs one or more values in one row")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: not finite")
    return array


def held_lock(locked, codes, tail, tolerance=LOCK_TOLERANCE_LSB):
    """(update, settled code): the first update from which locked stays high
    with the DAC code within tolerance of its settled code to the end, or
    None for update if there is none.

    locked and codes hold the flag and the code after each update. The
    settled code is the mean of the last tail codes, and the lock must hold
    over all of them, so a lock that comes inside the tail does not count."""
    flag = _series(locked, "locked")
    code = _series(codes, "codes")
    if flag.size != code.size:
        raise ValueError(f"locked has {flag.size} values and codes {code.size}")
    if not np.all((flag == 0) | (flag == 1)):
        raise ValueError("locked: values other than 0 and 1")
    tail = operator.index(tail)
    if not 1 <= tail <= code.size:
        raise ValueError(f"tail of {tail} outside 1 to {code.size} updates")
    if not tolerance >= 0:
        raise ValueError("tolerance must not be negative")

    settled = float(np.mean(code[-tail:]))
    good = (flag == 1) & (np.abs(code - settled) <= tolerance)
    bad = np.flatnonzero(~good)
    start = int(bad[-1]) + 1 if bad.size else 0
    return (start if start <= code.size - tail else None), settled


def lock_tail(record):
    """Updates the settled code is taken over: the last quarter of the run,
    at most LOCK_TAIL."""
    return max(1, min(LOCK_TAIL, (record.locked.size - 1) // 4))


def lock_update(record):
    """(update, settled code) of held_lock on a run. The code after update k
    is the one the next period ran at."""
    return held_lock(record.locked[:-1], record.dac[1:], lock_tail(record))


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
    """Release of reset to the held lock of lock_update, infinite without one."""
    update, _ = lock_update(record)
    return math.inf if update is None else (update + 1) / record.f_ref_hz

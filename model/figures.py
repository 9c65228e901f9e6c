# ==============================================================================
# figures.py   loop figures of the model at one corner
# ==============================================================================
import math
import multiprocessing

import numpy as np

from model import controller as logic
from model import edges, loop, noise
from model.plant import Tuning
from squedge import measure

JITTER_FCW     = 11.25
SPUR_FCWS      = (11.25, 11.1, 10.7, 12.37, 11 + 2 ** -8)
USER_FCWS      = (10.025, 10.05, 10.25, 10.325, 10.375, 10.7, 10.875, 10.95, 11.05, 11.1,
                  11.25, 11.375, 11.875, 11.95, 12.05, 12.275, 12.37, 12.375, 12.475)
BAND_HZ        = (10e3, 20e6)
SETTLE_CYCLES  = 2048
MEASURE_CYCLES = 8192
LOCK_PHASES    = 20
PRESET_ERROR   = 0.013      # of the lock frequency, either sign
LOCK_CYCLES    = 2400
RESET_US       = 25.0       # rst_n after vdd is in range, covers the regulators
TRACK_STEP_LSB = 2 ** -5
STATIC_FCW     = 11
STATIC_SETTLE  = 4096
STATIC_CYCLES  = 1024
JUMP_GUARD_S   = 1.5e-9


# ------------------------------------------------------------------------------
# Jitter, source by source
# ------------------------------------------------------------------------------
def jitter_by_source_s(params, sensitivity=None, fcw=JITTER_FCW, seed=0, controller=None):
    """{source: rms jitter over BAND_HZ}.

    The random sources are estimates from their phase noise. The DTC's
    quantization and INL and the DAC's dither come from the edges of a run
    whose random noise acts on the TDC decisions alone.
    """
    f0 = fcw * params.f_ref_hz
    f = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), 2000)
    sources = {name: noise.integrated_s(level, f, f0, *BAND_HZ)
               for name, level in noise.output_sources(params, f, f0, sensitivity).items()}
    record = loop.run(params, fcw, SETTLE_CYCLES + MEASURE_CYCLES, seed=seed,
                      noise_mode="decision", controller=controller)
    sources["dtc_and_dac"] = edges.integrated_jitter_s(loop.settled(record, SETTLE_CYCLES), *BAND_HZ)
    return sources


# ------------------------------------------------------------------------------
# Lock and cold start
# ------------------------------------------------------------------------------
def preset_codes(params, fcw, error=PRESET_ERROR):
    """(band, exact preset code, codes per preset error): the preset error is a
    share of the lock frequency over the DAC gain of the lock band."""
    band, code = loop.presets(params, fcw)
    tuning = Tuning(params.ring)
    f_hz = tuning.frequency_hz(band, code, True)
    gain_hz = (tuning.frequency_hz(band, code + 1, True) - tuning.frequency_hz(band, code - 1, True)) / 2
    return band, code, int(round(error * f_hz / gain_hz))


def start_errors_s(params, fcw, phases=LOCK_PHASES):
    """Start errors at phases spread evenly over one ring period, within half
    a period either way."""
    period = 1 / (fcw * params.f_ref_hz)
    share = np.arange(phases) / phases
    return period * (share - np.floor(share + 0.5))


def code_error(record, update, settled):
    """DAC code after update less the settled code, nan without that code."""
    if update is None or update + 1 >= record.dac.size:
        return math.nan
    return float(record.dac[update + 1] - settled)


def lock_cases(params, fcw=JITTER_FCW, controller=None, user=False):
    """One entry per preset sign and start phase, from the release of reset.

    Each entry holds the held lock time (s, infinite without one), the lock
    update, the code error there, and the first rise of the flag with the
    code error at that rise, both against the run's settled code. Every
    register but the preset code is set for the exact code, from
    loop.registers, or from loop.user_registers when user is set."""
    band, code, shift = preset_codes(params, fcw)
    configure = loop.user_registers if user else loop.registers
    settings = configure(params, fcw, band=band, dac=code)
    cases = []
    for sign in (1, -1):
        settings[logic.PRESET] = band << 9 | min(max(code + sign * shift, 0), 511)
        for phase, start_s in enumerate(start_errors_s(params, fcw, LOCK_PHASES)):
            record = loop.run(params, fcw, LOCK_CYCLES, seed=len(cases), start_error_s=start_s,
                              controller=controller, settings=dict(settings))
            update, settled = loop.lock_update(record)
            rise = loop.first_lock(record)
            cases.append(dict(sign=sign, phase=phase, time_s=loop.lock_time_s(record),
                              update=update, code_error=code_error(record, update, settled),
                              rise=rise, rise_error=code_error(record, rise, settled)))
    return cases


def worst_lock(cases):
    """The case of lock_cases with the longest lock time, the first of equals."""
    if not cases:
        raise ValueError("no lock cases")
    times = [case["time_s"] for case in cases]
    if any(not isinstance(time, (int, float)) or math.isnan(time) for time in times):
        raise ValueError("a lock time is not a number")
    return cases[times.index(max(times))]


def lock_figures(params, fcw=JITTER_FCW, controller=None):
    """lock_us with the figures of its worst case and the counts over every
    case, in the user's configuration. Figures the worst case has no value
    for are left out."""
    cases = lock_cases(params, fcw, controller, user=True)
    worst = worst_lock(cases)
    _, _, shift = preset_codes(params, fcw)
    times = [case["time_s"] for case in cases]
    figures = {
        "lock_us":                    1e6 * worst["time_s"],
        "lock_median_us":             1e6 * float(np.median(times)),
        "lock_missed_runs":           sum(1 for time in times if math.isinf(time)),
        "lock_false_rises":           sum(1 for case in cases if abs(case["rise_error"])
                                          > loop.LOCK_TOLERANCE_LSB),
        "lock_preset_shift_lsb":      shift,
        "lock_worst_preset_pct":      100 * PRESET_ERROR * worst["sign"],
        "lock_worst_phase":           worst["phase"],
        "lock_worst_update":          worst["update"],
        "lock_worst_code_error_lsb":  worst["code_error"],
        "lock_worst_rise_update":     worst["rise"],
        "lock_worst_rise_error_lsb":  worst["rise_error"],
    }
    return {name: value for name, value in figures.items()
            if name == "lock_us" or value is not None and math.isfinite(value)}


def cold_start_us(params, fcw=JITTER_FCW, controller=None):
    """Supply ramp to lock: reset release, then band search and lock."""
    settings = loop.registers(params, fcw, preset=False)
    cycles = 12 * 2 ** loop.SEARCH_LOG2 + LOCK_CYCLES
    record = loop.run(params, fcw, cycles, preset=False, controller=controller, settings=settings)
    return max(RESET_US, params.regulator_settle_us) + 1e6 * loop.lock_time_s(record)


# ------------------------------------------------------------------------------
# Tracking bandwidth
# ------------------------------------------------------------------------------
def sigma_at_tdc_s(params, record, start):
    """rms time error at the TDC about its balance point, decision noise added.

    The injection after a skipped one spans two periods, so it is left out."""
    tdc = params.tdc
    balance = 1e-12 * (np.where(record.swap == 1, tdc.offset_fall_ps, tdc.offset_rise_ps)
                       + tdc.detection_offset_ps + record.trim * tdc.trim_step_ps)
    after_skip = np.concatenate(([False], record.skip_n[:-1] == 0))
    error = (record.time_error_s - balance)[start:]
    error = error[np.isfinite(error) & (record.locked[start:] > 0) & ~after_skip[start:]]
    if error.size == 0:
        raise RuntimeError("no locked cycles to take sigma from")
    return math.sqrt(np.mean(error ** 2) + (1e-12 * tdc.noise_rms_ps) ** 2)


def loop_gain(params, sigma_s, band, code):
    """Bang-bang loop gain a cycle: DAC step x sqrt(2/pi)/sigma x error per LSB."""
    tuning = Tuning(params.ring)
    f_hz = tuning.frequency_hz(band, code, injected=True)
    slope = (tuning.frequency_hz(band, code + 1, True) - tuning.frequency_hz(band, code - 1, True)) / 2
    error_per_lsb = slope / f_hz / params.f_ref_hz
    return TRACK_STEP_LSB * math.sqrt(2 / math.pi) / sigma_s * error_per_lsb


def closed_loop(gain, f, f_ref):
    """c[k] = c[k-1] + L (c* - (c[k-1] + c[k-2]) / 2), because the DAC moves at
    the falling edge, half way between injections."""
    z1 = np.exp(-2j * np.pi * np.asarray(f) / f_ref)
    forward = gain * (1 + z1) / 2 * z1
    return forward / (1 - z1 + forward)


def bandwidth_hz(params, gain):
    """-3 dB frequency of the linearised tracking loop."""
    f = np.logspace(2, np.log10(params.f_ref_hz / 2), 4000)
    below = np.flatnonzero(np.abs(closed_loop(gain, f, params.f_ref_hz)) < 1 / math.sqrt(2))
    return float(f[below[0]]) if below.size else params.f_ref_hz / 2


def tracking(params, fcw=JITTER_FCW, seed=0, controller=None):
    """(record, sigma at the TDC, loop gain) of a run with every noise source."""
    record = loop.run(params, fcw, SETTLE_CYCLES + MEASURE_CYCLES, seed=seed, controller=controller)
    sigma = sigma_at_tdc_s(params, record, SETTLE_CYCLES)
    band = int(np.median(record.band[SETTLE_CYCLES:]))
    code = float(np.mean(record.dac[SETTLE_CYCLES:]))
    return record, sigma, loop_gain(params, sigma, band, code)


def sensitivity(params, gain):
    return lambda f: np.abs(1 - closed_loop(gain, f, params.f_ref_hz)) ** 2


# ------------------------------------------------------------------------------
# Spurs and swap misalignment
# ------------------------------------------------------------------------------
def frac_spur_dbc(params, words=SPUR_FCWS, seed=0, controller=None):
    """(worst fractional spur, its word, its frequency, words whose calibration failed)."""
    worst, failed = (-math.inf, None, None), []
    for fcw in words:
        record = loop.run(params, fcw, SETTLE_CYCLES + MEASURE_CYCLES, seed=seed,
                          noise_mode="decision", controller=controller)
        if record.cal_fail.max() > 0:
            failed.append(fcw)
        f0 = fcw * params.f_ref_hz
        candidates = edges.fractional_frequencies(fcw, params.f_ref_hz, f0)
        level, f_spur = edges.worst_spur_dbc(loop.settled(record, SETTLE_CYCLES), candidates)
        if level > worst[0]:
            worst = (level, fcw, f_spur)
    return worst + (failed,)


def misalignment_ps(params, fcw=JITTER_FCW, seed=0, controller=None, record=None):
    """Swap misalignment after calibration has settled, windows of 256 cycles."""
    if record is None:
        record = loop.run(params, fcw, SETTLE_CYCLES + MEASURE_CYCLES, seed=seed,
                          controller=controller)
    if record.locked[SETTLE_CYCLES:].min() < 1:
        raise RuntimeError("loop not locked through the measured cycles")
    # skipped periods have no injection to measure
    marks = record.t_inj_s[SETTLE_CYCLES + 1:-1]
    injected = np.isfinite(marks)
    errors = edges.injection_errors_s(loop.settled(record, SETTLE_CYCLES), marks[injected])
    return 1e12 * edges.misalignment_s(errors, record.swap[SETTLE_CYCLES + 1:-1][injected])


def user_misalignment_ps(params, fcw, seed=0, controller=None):
    """misalignment_ps of a run with loop.user_registers, infinite when the
    loop does not hold lock through the measured cycles."""
    record = loop.run(params, fcw, SETTLE_CYCLES + MEASURE_CYCLES, seed=seed,
                      controller=controller, settings=loop.user_registers(params, fcw))
    if record.locked[SETTLE_CYCLES:].min() < 1:
        return math.inf
    return misalignment_ps(params, record=record)


# ------------------------------------------------------------------------------
# The user's configuration over several words
# ------------------------------------------------------------------------------
def worst_word(values, words=USER_FCWS):
    """(largest figure, its word) of {word: figure}, the first of equals in
    the order of words. Every word needs a figure. An infinite figure, from a
    run that never held lock, is the worst, and nan fails."""
    if not words:
        raise ValueError("no words")
    worst = None
    for word in words:
        if word not in values:
            raise ValueError(f"no figure at FCW {word}")
        value = values[word]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"figure at FCW {word} is not a number")
        if worst is None or value > worst[0]:
            worst = (value, word)
    return worst


def user_word(params, fcw, controller=None):
    """(held lock time, us; swap misalignment, ps) of one word with
    loop.user_registers, the lock time the worst of lock_cases."""
    cases = lock_cases(params, fcw, controller, user=True)
    return 1e6 * worst_lock(cases)["time_s"], user_misalignment_ps(params, fcw, controller=controller)


def _user_word(task):
    return user_word(*task)


def user_word_figures(params, words=USER_FCWS, controller=None, jobs=1):
    """({word: held lock time, us}, {word: swap misalignment, ps}). With jobs
    over 1 the words run in that many processes; every word's runs are
    fixed by its own starts and seed, so the figures do not depend on jobs."""
    tasks = [(params, fcw, controller) for fcw in words]
    if jobs > 1 and len(tasks) > 1:
        context = multiprocessing.get_context("fork")
        with context.Pool(min(jobs, len(tasks))) as pool:
            values = pool.map(_user_word, tasks, chunksize=1)
    else:
        values = [_user_word(task) for task in tasks]
    lock = {fcw: value[0] for fcw, value in zip(words, values)}
    misalignment = {fcw: value[1] for fcw, value in zip(words, values)}
    return lock, misalignment


# ------------------------------------------------------------------------------
# Static error left by the time-offset compensation
# ------------------------------------------------------------------------------
def static_error(params, fcw=STATIC_FCW, seed=0, controller=None):
    """(settled trim code, mean jump of the output grid at the injections, s).

    The trim starts from the logic's reset preset, so the compensation has
    to find the code itself, and the loop bench's lines clear of the
    injections give the jumps."""
    settings = loop.registers(params, fcw)
    settings[logic.TRIM] = logic.TRIM_RESET & 0x3f00 | settings[logic.TRIM] & 0xff
    record = loop.run(params, fcw, STATIC_SETTLE + STATIC_CYCLES, seed=seed, controller=controller,
                      settings=settings)
    if record.locked[STATIC_SETTLE:].min() < 1:
        raise RuntimeError("integer loop not locked through the measured cycles")
    marks = record.t_inj_s[STATIC_SETTLE:]
    jumps = measure.grid_jumps(loop.settled(record, STATIC_SETTLE - 1), marks[np.isfinite(marks)],
                               JUMP_GUARD_S)
    return float(np.mean(record.trim[STATIC_SETTLE:])), float(np.mean(jumps))


# ------------------------------------------------------------------------------
# Every figure
# ------------------------------------------------------------------------------
def all_figures(params, controller=None, jobs=1):
    figures = {}
    record, sigma, gain = tracking(params, controller=controller)
    sources = jitter_by_source_s(params, sensitivity(params, gain), controller=controller)
    figures["jitter_ps"] = 1e12 * math.sqrt(sum(value ** 2 for value in sources.values()))
    for name, value in sources.items():
        figures[f"jitter_{name}_ps"] = 1e12 * value

    figures.update(lock_figures(params, controller=controller))
    figures["cold_start_us"] = cold_start_us(params, controller=controller)
    figures["sigma_tdc_ps"] = 1e12 * sigma
    figures["bandwidth_mhz"] = 1e-6 * bandwidth_hz(params, gain)

    level, word, f_spur, failed = frac_spur_dbc(params, controller=controller)
    figures["frac_spur_dbc"] = level
    figures["frac_spur_fcw"] = word
    figures["frac_spur_mhz"] = 1e-6 * f_spur
    figures["cal_fail_words"] = len(failed)
    figures["fom_db"] = 10 * math.log10((1e-12 * figures["jitter_ps"]) ** 2 * params.power_mw)
    figures["misalignment_ps"] = misalignment_ps(params, controller=controller, record=record)
    trim, jump = static_error(params, controller=controller)
    figures["settled_trim_code"] = trim
    figures["model_static_error_ps"] = 1e12 * jump

    lock, misalignment = user_word_figures(params, controller=controller, jobs=jobs)
    figures["lock_words_us"], figures["lock_words_fcw"] = worst_word(lock)
    figures["misalignment_words_ps"], figures["misalignment_words_fcw"] = worst_word(misalignment)
    figures["lock_words_by_fcw"], figures["misalignment_words_by_fcw"] = lock, misalignment
    return figures

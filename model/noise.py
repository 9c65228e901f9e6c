# ==============================================================================
# noise.py   phase noise curves and their transfer to the output
# ==============================================================================
import numpy as np

ALIASES = 8


def dbc_hz(points, f):
    """Phase noise in dBc/Hz at offsets f, straight lines on a log axis."""
    offsets, levels = np.array(points, dtype=float).T
    x = np.log10(np.asarray(f, dtype=float))
    lx = np.log10(offsets)
    if lx.size == 1:
        return np.full_like(x, levels[0])
    inside = np.interp(x, lx, levels)
    low = levels[0] + (x - lx[0]) * (levels[1] - levels[0]) / (lx[1] - lx[0])
    high = levels[-1] + (x - lx[-1]) * (levels[-1] - levels[-2]) / (lx[-1] - lx[-2])
    return np.where(x < lx[0], low, np.where(x > lx[-1], high, inside))


def ring_sources(params, f):
    """{source: L(f) as a power ratio per Hz} of the free-running ring."""
    return {name: 10 ** (dbc_hz(points, f) / 10)
            for name, points in params.ring.phase_noise_dbc_hz.items()}


# ------------------------------------------------------------------------------
# Ring jitter accumulated between injections
# ------------------------------------------------------------------------------
def accumulated_jitter_s(params, tau_s):
    """rms time error the free ring gathers over tau_s.

    sigma^2 = 1/(2 pi f0)^2 * int 2 L(f) 4 sin^2(pi f tau) df, from 100 Hz to
    half the carrier, where the curves stop meaning anything.
    """
    f0 = params.ring.noise_carrier_hz
    f = np.logspace(2, np.log10(f0 / 2), 4000)
    total = sum(ring_sources(params, f).values())
    integrand = 2 * total * 4 * np.sin(np.pi * f * tau_s) ** 2
    return np.sqrt(np.trapezoid(integrand, f)) / (2 * np.pi * f0)


# ------------------------------------------------------------------------------
# Output phase noise, source by source
# ------------------------------------------------------------------------------
def realigned(level, f, f_ref, f0):
    """Ring noise after realignment at every reference edge.

    The output follows x(t) - x(t_k) between injections: the ring noise times
    |1 - sinc(f T) exp(-j pi f T)|^2, plus its aliases around m*f_ref held
    by the same sinc^2. level(f) gives L in power per Hz.
    """
    period = 1 / f_ref
    hold = np.sinc(f * period)
    shaped = np.abs(1 - hold * np.exp(-1j * np.pi * f * period)) ** 2 * level(f)
    for m in range(1, ALIASES + 1):
        for offset in (np.abs(m * f_ref - f), m * f_ref + f):
            shaped = shaped + np.where(offset < f0 / 2, hold ** 2 * level(np.maximum(offset, 1.0)), 0.0)
    return shaped


def held_edge_jitter(sigma_s, f, f_ref, f0):
    """L(f) of white jitter sigma_s on each injected edge, held for a period."""
    period = 1 / f_ref
    return (2 * np.pi * f0 * sigma_s) ** 2 * period * np.sinc(f * period) ** 2


def output_sources(params, f, f0, sensitivity=None):
    """{source: L_out(f)} at carrier f0 for the random sources, as estimates.

    sensitivity(f) is |1 - H(f)|^2 of the tracking loop, which takes the
    ring's slow frequency wander out of the error left after realignment.
    """
    f_ref = params.f_ref_hz
    scale = (f0 / params.ring.noise_carrier_hz) ** 2
    out = {}
    for name, points in params.ring.phase_noise_dbc_hz.items():
        def level(x, points=points):
            return scale * 10 ** (dbc_hz(points, x) / 10)
        out[f"ring_{name}"] = realigned(level, f, f_ref, f0)
        if sensitivity is not None:
            out[f"ring_{name}"] = out[f"ring_{name}"] * sensitivity(f)
    out["reference_path"] = held_edge_jitter(params.dtc.ref_jitter_rms_ps * 1e-12, f, f_ref, f0)
    crystal = (f0 / f_ref) ** 2 * 10 ** (params.crystal_floor_dbc_hz / 10)
    out["crystal"] = crystal * np.sinc(f / f_ref) ** 2
    return out


def integrated_s(level, f, f0, f_low, f_high):
    """rms jitter from L_out(f) sampled on f, integrated f_low to f_high."""
    inside = (f >= f_low) & (f <= f_high)
    return np.sqrt(np.trapezoid(2 * level[inside], f[inside])) / (2 * np.pi * f0)


def crystal_edge_jitter_s(params):
    """Edge jitter of the reference from its floor, band-limited to f_ref/2."""
    f_ref = params.f_ref_hz
    return np.sqrt(10 ** (params.crystal_floor_dbc_hz / 10) * f_ref) / (2 * np.pi * f_ref)

# ==============================================================================
# plant.py   ring, DTC, TDC and divider sampled once a reference period
# ==============================================================================
import math

import numpy as np

from model import noise

DAC_CODES  = 512
NOISE      = ("edges", "decision", "off")

# Share of the ring edge's error that an injection removes, against that
# error (ring edge minus injected edge). Near the balance the injection
# removes all of it (0.9995). An edge more than about 400 ps early passes the
# multiplexer before sel rises and keeps 83 % of its error, and one 830 ps
# late meets the injected edge's opposite and is pushed 0.9 of its error
# further. Measured in the model bench's tuning deck at tt (five shifted
# injections); between the points the share is interpolated linearly.
PULL_ERROR_PS = (-400.0, -350.0, 400.0, 830.0)
PULL_SHARE    = (0.17,   0.9995, 0.9995, -0.9)

# Terminal count to the divq toggle, which puts the captured terminal count
# 2 to 5 ns after the reference edge
DIVIDER_DELAY_S = 3.0e-9


class Tuning:
    """Ring frequency against band and DAC code, from the tuning points."""

    def __init__(self, ring):
        self.curves = {}
        for band, dac, f_hz in ring.tuning_band_dac_hz:
            self.curves.setdefault(int(band), []).append((dac, f_hz))
        for band in self.curves:
            self.curves[band] = np.array(sorted(self.curves[band])).T
        self.offset_lsb = ring.injected_offset_lsb

    def frequency_hz(self, band, code, injected=False):
        if band not in self.curves:
            raise ValueError(f"band {band} has no tuning points")
        codes, f_hz = self.curves[band]

        # Under injection the ring at code c runs like the free ring at
        # c - offset; the ends extrapolate along their last segment.
        x = code - self.offset_lsb if injected else code
        if x < codes[0]:
            return f_hz[0] + (x - codes[0]) * (f_hz[1] - f_hz[0]) / (codes[1] - codes[0])
        if x > codes[-1]:
            return f_hz[-1] + (x - codes[-1]) * (f_hz[-1] - f_hz[-2]) / (codes[-1] - codes[-2])
        return float(np.interp(x, codes, f_hz))

    def code(self, band, f_hz, injected=False):
        """Fractional DAC code giving f_hz in band, by bisection."""
        low, high = -DAC_CODES, 2 * DAC_CODES
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self.frequency_hz(band, middle, injected) < f_hz else (low, middle)
        return (low + high) / 2


class Plant:
    """Analog half of the loop for one reference period per step().

    Time runs from one falling edge of ref_in, where the logic updates, to
    the next. The ring phase theta counts ring periods: rising edges of ring_p
    at integers, falling edges at half-integers plus rho, where rho comes from
    the rising and falling stage delays.
    """

    def __init__(self, params, seed=0, noise_mode="edges", start_error_s=None,
                 pull=(PULL_ERROR_PS, PULL_SHARE)):
        if noise_mode not in NOISE:
            raise ValueError(f"noise_mode must be one of {NOISE}")
        self.params = params
        self.tuning = Tuning(params.ring)
        self.rng = np.random.default_rng(seed)
        self.t_ref = 1 / params.f_ref_hz
        self.start_error_s = start_error_s
        self.pull_error_s = 1e-12 * np.asarray(pull[0], dtype=float)
        self.pull_share = np.asarray(pull[1], dtype=float)
        if self.pull_error_s.shape != self.pull_share.shape or np.any(np.diff(self.pull_error_s) <= 0):
            raise ValueError("pull table needs rising errors, one share each")

        # noise levels; "decision" moves every random source onto the TDC
        sigma = dict(ring=noise.accumulated_jitter_s(params, self.t_ref),
                     reference=params.dtc.ref_jitter_rms_ps * 1e-12,
                     crystal=noise.crystal_edge_jitter_s(params),
                     decision=params.tdc.noise_rms_ps * 1e-12)
        if noise_mode != "edges":
            total = math.sqrt(sum(value ** 2 for value in sigma.values()))
            sigma = dict.fromkeys(sigma, 0.0)
            sigma["decision"] = total if noise_mode == "decision" else 0.0
        self.sigma = sigma

        # state
        self.k = 0
        self.t = -self.t_ref / 2
        self.theta = 0.0
        self.injecting = False
        self.started = False
        self.frequency_scale = 1.0
        self.count_left = 16
        self.terminal_counts = 0
        self.divq = 0
        self.t_inj = math.nan
        self.last_edge = 0
        self.t_last_edge = -math.inf
        self.divq_events = []
        self.divq_level = 0
        self.divq_start = 0
        self.divq_rise = 0
        self.divq_toggles = []
        # a move of the detection point that run() may apply part way
        self.detection_shift_s = 0.0

    # --------------------------------------------------------------------------
    # Blocks
    # --------------------------------------------------------------------------
    def dtc_delay_s(self, codes):
        dtc = self.params.dtc
        delay = dtc.coarse_ps[codes.dtc_coarse] + dtc.fine_ps[codes.dtc_fine]
        return 1e-12 * (delay + (dtc.swap_offset_ps if codes.swap else 0.0))

    def tdc_offset_s(self, swap):
        tdc = self.params.tdc
        return 1e-12 * (tdc.offset_fall_ps if swap else tdc.offset_rise_ps)

    def detection_offset_s(self, trim):
        """Decision against the unmoved grid point; a larger trim delays ref_clk."""
        tdc = self.params.tdc
        return 1e-12 * (tdc.detection_offset_ps + trim * tdc.trim_step_ps)

    def pull_share_at(self, error_s):
        return float(np.interp(error_s, self.pull_error_s, self.pull_share))

    def ring_edges(self, theta0, t0, period, high):
        """Rising edges of ring_p at integer phases after the last one given, up to high.

        The phase step of the ring's jitter can move the phase back over an
        edge already given or on over one not given yet, so the edges are
        numbered on from the last one instead of being read off the phase,
        and none comes before it."""
        m = np.arange(self.last_edge + 1, math.floor(high) + 1)
        edges = np.maximum(t0 + (m - theta0) * period, self.t_last_edge)
        if m.size:
            self.last_edge, self.t_last_edge = int(m[-1]), float(edges[-1])
        return edges

    def count(self, edges, mc):
        """Divider: M rising edges a count, divq toggles every second one."""
        for edge in edges:
            self.count_left -= 1
            if self.count_left == 0:
                self.count_left = 9 + mc
                self.terminal_counts += 1
                if self.terminal_counts % 2 == 0:
                    self.divq ^= 1
                    self.divq_events.append((edge + DIVIDER_DELAY_S, self.divq))

    def reset_divider(self, t_reset, mc):
        self.count_left = 9 + mc
        self.terminal_counts = 0
        self.divq = 0
        self.divq_events.append((t_reset + DIVIDER_DELAY_S, 0))

    def divq_after(self, t_edge, t_fall):
        """divq at the reference edge and its changes up to t_fall, timed from the edge."""
        self.divq_toggles = []
        self.divq_rise = None
        while self.divq_events and self.divq_events[0][0] <= t_fall:
            t_event, level = self.divq_events[0]
            if self.divq_rise is None and t_event > t_edge:
                self.divq_rise = self.divq_level
            self.divq_events.pop(0)
            if level != self.divq_level:
                self.divq_toggles.append(t_event - t_edge)
                self.divq_level = level
        if self.divq_rise is None:
            self.divq_rise = self.divq_level

    # --------------------------------------------------------------------------
    # One reference period
    # --------------------------------------------------------------------------
    def step(self, codes):
        """Returns (tdc_q, divq, time_error_s, rising output edges).

        With skip_n low the pulser sees no edge: the DTC and ref_clk run and
        the TDC samples, but the ring runs on by itself, and the divider
        keeps its count."""
        t_fall = self.t + self.t_ref
        t_edge = self.k * self.t_ref + self.sigma["crystal"] * self.rng.standard_normal()
        self.k += 1

        self.divq_start = self.divq_level
        if not codes.en:
            self.t = t_fall
            self.injecting = False
            self.t_inj = math.nan
            self.divq_after(t_edge, t_fall)
            return 0, self.divq_level, math.nan, np.empty(0)

        # The jitter that the ring gathers over a reference period is added
        # as one phase step a period, so the TDC sees all of it.
        injected = bool(codes.inj_en)
        skipped = injected and not codes.skip_n
        period = 1 / (self.frequency_scale * self.tuning.frequency_hz(codes.band, codes.dac, injected))
        self.theta += self.sigma["ring"] * self.rng.standard_normal() / period

        # injected edge and the ring's own edge of that polarity
        t_inj = t_edge + self.dtc_delay_s(codes) + self.sigma["reference"] * self.rng.standard_normal()
        theta_inj = self.theta + (t_inj - self.t) / period
        rho = 1e-12 * self.params.ring.rise_fall_ps / (2 * period)
        polarity = 0.5 + rho if codes.swap else 0.0
        target = math.floor(theta_inj - polarity + 0.5) + polarity
        error = (target - theta_inj) * period
        # The start error is set at the first injection only; a restart of
        # injection meets the ring wherever it has run to
        if self.start_error_s is not None and injected and not skipped and not self.started:
            self.theta += (target - theta_inj) - self.start_error_s / period
            theta_inj = target - self.start_error_s / period
            error = self.start_error_s
        self.started = self.started or (injected and not skipped)

        # sub-sampling TDC: ring_p level at the balance point
        t_sample = (t_inj + self.tdc_offset_s(codes.swap) + self.detection_offset_s(codes.trim)
                    + self.detection_shift_s + self.sigma["decision"] * self.rng.standard_normal())
        phase = self.theta + (t_sample - self.t) / period
        tdc_q = int(phase - math.floor(phase) < 0.5 + rho)

        theta_fall = self.theta + (t_fall - self.t) / period
        if skipped:
            # The edges after the skipped one move by the disturbance that
            # only a skipped period has
            shift = 1e-12 * self.params.tdc.skip_disturbance_ps / period
            before = self.ring_edges(self.theta, self.t, period, theta_inj)
            after = self.ring_edges(theta_inj - shift, t_inj, period, theta_fall - shift)
            edges = np.concatenate((before, after))
            self.count(edges, codes.mc)
            self.theta = theta_fall - shift
            error = math.nan
        elif injected:
            # The ring's edge of the injected polarity is moved towards the
            # injected one by the share that the pull gives at its error, and
            # the ring runs on from there. Outside capture it keeps most of
            # its error, so the ring runs nearly free and the TDC samples a
            # beat.
            t_moved = t_inj + (1 - self.pull_share_at(error)) * error
            high = min(theta_inj, target - 1e-9) if codes.swap == 0 else theta_inj
            before = self.ring_edges(self.theta, self.t, period, high)
            own = np.empty(0)
            if codes.swap == 0 and target > self.last_edge:
                own = np.array([max(t_moved, self.t_last_edge)])
                self.last_edge, self.t_last_edge = int(target), float(own[0])
            after = self.ring_edges(target, t_moved, period, target + (t_fall - t_moved) / period)
            self.count(before, codes.mc)
            if self.injecting:
                self.count(own, codes.mc)
            else:
                self.reset_divider(t_inj, codes.mc)
            self.count(after, codes.mc)
            edges = np.concatenate((before, own, after))
            self.theta = target + (t_fall - t_moved) / period
        else:
            edges = self.ring_edges(self.theta, self.t, period, theta_fall)
            self.count(edges, codes.mc)
            self.theta = theta_fall
            error = math.nan

        self.injecting = injected
        self.t_inj = t_inj if injected and not skipped else math.nan
        self.t = t_fall
        wraps = math.floor(self.theta)
        self.theta -= wraps
        self.last_edge -= wraps
        self.divq_after(t_edge, t_fall)
        return tdc_q, self.divq_level, error, edges

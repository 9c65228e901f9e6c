# ==============================================================================
# test_levels.py   Known-answer tests of the settling measurements
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from squedge.levels import (  # noqa: E402
    exponential_tail, fit_decay, first_steady, ic_lines, parse_run, period_frequencies, settled_from, step_response,
    trace_summary, window_means,
)

NS = 1e-9
T_REF = 25 * NS


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
def test_window_means_of_a_ramp():
    t = np.linspace(0, 100 * NS, 401)
    v = 1e6 * t
    np.testing.assert_allclose(window_means(t, v, T_REF), [0.0125, 0.0375, 0.0625, 0.0875], rtol=1e-9)


def test_window_means_weight_by_time():
    # dense samples in the first half must not pull the mean down to 0.25
    t = np.concatenate([np.linspace(0, T_REF / 2, 200, endpoint=False), [0.75 * T_REF, T_REF]])
    np.testing.assert_allclose(window_means(t, t / T_REF, T_REF), [0.5], rtol=1e-9)


def test_window_means_need_a_whole_window():
    t = np.linspace(0, 20 * NS, 11)
    with pytest.raises(ValueError):
        window_means(t, t, T_REF)
    with pytest.raises(ValueError):
        window_means(t, np.where(t > 10 * NS, np.nan, t), 5 * NS)
    with pytest.raises(ValueError):
        window_means(t[::-1], t, 5 * NS)


def exponential(tau, sign=1.0, windows=40):
    t = np.linspace(0, windows * T_REF, windows * 100 + 1)
    return t, 0.86 + sign * 6e-3 * (1 - np.exp(-t / tau))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_from_exponential(sign):
    t, v = exponential(100 * NS, sign)
    means = window_means(t, v, T_REF)
    # 6 mV * exp(-t/100 ns) falls under 1 mV near 179 ns and under 0.1 mV near 409 ns,
    # counted from the end value at 40 periods (0.1 mV still short of the final level)
    one = settled_from(means, 1e-3) * T_REF
    tenth = settled_from(means, 1e-4) * T_REF
    assert 150 * NS <= one <= 200 * NS
    assert 350 * NS <= tenth <= 450 * NS
    assert tenth > 1.8 * one


def test_settled_from_rejects_bad_input():
    with pytest.raises(ValueError):
        settled_from([1.0], 1e-3)
    with pytest.raises(ValueError):
        settled_from([1.0, np.nan], 1e-3)
    with pytest.raises(ValueError):
        settled_from([1.0, 2.0], 0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_first_steady_either_direction(sign):
    means = 0.86 + sign * np.array([0, 0.5, 0.8, 1.0, 1.15, 1.24, 1.30]) * 1e-3
    assert first_steady(means, 0.1e-3) == 5
    assert first_steady(means, 0.25e-3) == 3
    assert first_steady(means, 0.1e-3, least=6) == 6
    assert first_steady(means, 0.05e-3) is None


def test_trace_summary_dip_and_end():
    t = np.linspace(0, 20 * T_REF, 10001)
    v = 0.862 - 12e-3 * np.exp(-t / (100 * NS)) * (1 - np.exp(-t / (20 * NS)))
    summary = trace_summary(t, v, T_REF)
    assert summary["dip_window"] == 1
    assert summary["dip"] < summary["first"] < summary["end"]
    assert summary["end"] == pytest.approx(0.862, abs=0.2e-3)
    assert summary[1e-3] < summary[1e-4]


# ------------------------------------------------------------------------------
# Run logs and .ic lines
# ------------------------------------------------------------------------------
def test_parse_run_reads_the_log():
    result = parse_run((CASES / "levels_run.txt").read_text())
    np.testing.assert_allclose(result["periods"], [0.857924, 0.850798])
    assert result["levels"]["xldo_reg.zc"] == pytest.approx(0.83289)
    assert result["levels"]["vreg"] == pytest.approx(0.850798)
    assert len(result["levels"]) == 19


@pytest.mark.parametrize("change", [
    ("periods_run 2", "periods_run 3"),
    ("periods_run 2\n", ""),
    ("period 2 vreg 0.850798", "period 3 vreg 0.850798"),
    ("period 2 vreg 0.850798", "period 2 vreg -1"),
    ("period 2 vreg 0.850798", "period 2 vreg nan"),
    ("period 2 vreg 0.850798", "period 2 vreg"),
    ("level xldo_reg.amp 0.810014", "level xldo_reg.zc 0.810014"),
    ("level xldo_reg.amp 0.810014", "level xldo_reg.amp -1"),
    ("level xldo_reg.amp 0.810014", "level xldo_reg.amp 0.81 mV"),
])
def test_parse_run_fails_on_garbled_logs(change):
    text = (CASES / "levels_run.txt").read_text()
    assert change[0] in text
    with pytest.raises(ValueError):
        parse_run(text.replace(change[0], change[1]))


def test_parse_run_fails_on_an_empty_log():
    with pytest.raises(ValueError):
        parse_run("")


def test_ic_lines_in_order():
    levels = {"vreg": 0.8625123456, "xldo_reg.zc": 0.83289}
    assert ic_lines(levels, ["xldo_reg.zc", "vreg"]) == [
        ".ic v(x1.xldo_reg.zc)=0.83289", ".ic v(x1.vreg)=0.8625123"]
    with pytest.raises(ValueError):
        ic_lines(levels, ["vdtc"])


# ------------------------------------------------------------------------------
# Frequency period by period
# ------------------------------------------------------------------------------
def test_period_frequencies_follow_a_step():
    # 450 MHz, then 451 MHz from 25 ns and 449 MHz from 50 ns, with the
    # steps between edges
    times = np.concatenate([np.arange(0, T_REF, 1 / 450e6),
                            T_REF + 0.3e-9 + np.arange(0, T_REF, 1 / 451e6),
                            2 * T_REF + 0.7e-9 + np.arange(0, 1.2 * T_REF, 1 / 449e6)])
    phase = np.interp(times, [0, T_REF, 2 * T_REF, 3.2 * T_REF],
                      [0, 450e6 * T_REF, 450e6 * T_REF + 451e6 * T_REF, 450e6 * T_REF + 451e6 * T_REF
                       + 449e6 * 1.2 * T_REF])
    edges = np.interp(np.arange(int(phase[-1])), phase, times)
    found = period_frequencies(edges, T_REF, 3)
    np.testing.assert_allclose(found, [450e6, 451e6, 449e6], rtol=2e-4)


def test_period_frequencies_cancel_a_repeating_disturbance():
    # the ring runs 2 % fast for the first 2 ns of every period, and the
    # windows start in the quiet part, 12.5 ns in
    time = np.linspace(0, 4 * T_REF, 400001)
    rate = np.where(np.mod(time, T_REF) < 2 * NS, 1.02, 1.0) * 450e6
    phase = np.concatenate(([0], np.cumsum(np.diff(time) * rate[1:])))
    edges = np.interp(np.arange(int(phase[-1]) + 1), phase, time)
    edges = edges[edges <= time[-1]]
    found = period_frequencies(edges, T_REF, 3, start=12.5 * NS)
    np.testing.assert_allclose(found, 450e6 * (1 + 0.02 * 2 / 25), rtol=2e-6)


def test_period_frequencies_need_edges():
    edges = np.arange(0, T_REF, 1 / 450e6)
    with pytest.raises(ValueError):
        period_frequencies(edges, T_REF, 1)
    with pytest.raises(ValueError):
        period_frequencies(edges[::-1], T_REF, 1)


# ------------------------------------------------------------------------------
# DAC step response
# ------------------------------------------------------------------------------
def stepped(lsb, tail_lsb, tau_periods, windows=40, step=4):
    frequencies = np.full(windows, 450e6)
    k = np.arange(windows - step)
    frequencies[step:] = 450e6 + 8 * lsb - tail_lsb * lsb * np.exp(-k / tau_periods)
    return frequencies


@pytest.mark.parametrize("lsb", [126e3, -126e3])
def test_step_response_in_lsb(lsb):
    frequencies = stepped(abs(lsb), 3.0, 4.0)
    if lsb < 0:
        # a falling step seen as a code step of -8
        frequencies = 2 * 450e6 - frequencies
        result = step_response(frequencies, 4, -8)
    else:
        result = step_response(frequencies, 4, 8)
    assert result["lsb_hz"] == pytest.approx(126e3, rel=1e-3)
    errors = result["errors_lsb"] * np.sign(lsb)
    assert errors[4] == pytest.approx(-3.0, abs=0.01)
    assert errors[6] == pytest.approx(-3.0 * np.exp(-0.5), abs=0.01)
    assert errors[0] == pytest.approx(-8.0, abs=0.01)


def test_step_response_rejects_a_wrong_sign():
    with pytest.raises(ValueError):
        step_response(stepped(126e3, 3.0, 4.0), 4, -8)
    with pytest.raises(ValueError):
        step_response(stepped(126e3, 3.0, 4.0)[:8], 4, 8)
    with pytest.raises(ValueError):
        step_response(np.where(np.arange(40) == 7, np.nan, 450e6), 4, 8)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_tail(sign):
    times = np.arange(2, 30) * T_REF
    errors = sign * 2.5 * np.exp(-(times - times[0]) / (120 * NS))
    amplitude, tau = exponential_tail(times, errors)
    assert amplitude == pytest.approx(sign * 2.5, rel=1e-6)
    assert tau == pytest.approx(120 * NS, rel=1e-6)
    with pytest.raises(ValueError):
        exponential_tail(times, errors * np.where(np.arange(times.size) == 3, -1, 1))
    with pytest.raises(ValueError):
        exponential_tail(times, errors[::-1])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fit_decay_through_scatter(sign):
    times = np.arange(1, 20) * T_REF
    scatter = 0.3 * np.where(np.arange(times.size) % 3 == 0, 1.0, -0.5)
    values = sign * 1.5 * np.exp(-(times - times[0]) / (130 * NS)) + scatter
    amplitude, tau = fit_decay(times, values)
    assert amplitude == pytest.approx(sign * 1.5, abs=0.3)
    assert 90 * NS < tau < 180 * NS
    with pytest.raises(ValueError):
        fit_decay(times[:3], values[:3])
    with pytest.raises(ValueError):
        fit_decay(times, np.where(np.arange(times.size) == 4, np.nan, values))

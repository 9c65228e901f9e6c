# ==============================================================================
# test_supply.py   Known-answer tests of the supply bench measurements
# ==============================================================================
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "supply_post.py"

spec = importlib.util.spec_from_file_location("supply_post", SCRIPT)
supply_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_post)

PS = 1e-12
NS = 1e-9
RIPPLE = 10e6
WINDOW = 25 * NS
T_RING = 1 / 450e6


def modulated_edges(amplitude, count=500, phase=0.3, period=T_RING):
    """Edges t_k = k T + amplitude sin(2 pi f t_k + phase), solved by iteration."""
    nominal = np.arange(count) * period
    edges = nominal.copy()
    for _ in range(50):
        edges = nominal + amplitude * np.sin(2 * math.pi * RIPPLE * edges + phase)
    return edges


# ------------------------------------------------------------------------------
# Accumulated time error
# ------------------------------------------------------------------------------
def test_sinusoidal_error_known_answer():
    # e(t + W) - e(t) swings 4 A sin(pi f W) peak to peak, 2.83 A at 25 ns
    amplitude = 10 * PS
    expected = 4 * amplitude * math.sin(math.pi * RIPPLE * WINDOW)
    pp = supply_post.jitter_pp(modulated_edges(amplitude), WINDOW)
    assert pp == pytest.approx(expected, rel=0.03)


def test_sinusoidal_error_kept_with_drift_removed():
    # two ripple periods, as the bench measures
    edges = modulated_edges(10 * PS, count=int(200 * NS / T_RING))
    expected = 4 * 10 * PS * math.sin(math.pi * RIPPLE * WINDOW)
    assert supply_post.jitter_pp(edges, WINDOW, drift=True) == pytest.approx(expected, rel=0.05)


def test_linear_period_drift_removed():
    # the period grows by 0.02 % over the record
    periods = T_RING * (1 + 2e-4 * np.arange(450) / 450)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert supply_post.jitter_pp(edges, WINDOW) > 3 * PS
    assert supply_post.jitter_pp(edges, WINDOW, drift=True) < 0.05 * PS


def test_mean_period_removed():
    edges = modulated_edges(10 * PS, period=T_RING * 1.01)
    starts, errors, period = supply_post.window_errors(edges, WINDOW)
    assert period == pytest.approx(T_RING * 1.01, rel=1e-4)
    assert abs(errors.mean()) < 2 * PS


def test_slow_ring_gives_late_error():
    # the second half runs 0.1 % slow, so its windows carry the positive errors
    periods = np.where(np.arange(400) < 200, T_RING, T_RING * 1.001)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    starts, errors, _ = supply_post.window_errors(edges, WINDOW)
    late = errors[starts > edges[250]]
    early = errors[starts + WINDOW < edges[150]]
    assert late.min() > 0 > early.max()
    # 0.05 % either side of the mean over 25 ns is 12.5 ps each way
    assert late.max() - early.min() == pytest.approx(25 * PS, rel=0.05)


def test_both_orders_give_the_same_swing():
    slow_fast = np.where(np.arange(400) < 200, T_RING * 1.001, T_RING)
    fast_slow = slow_fast[::-1]
    first = np.concatenate(([0.0], np.cumsum(slow_fast)))
    second = np.concatenate(([0.0], np.cumsum(fast_slow)))
    _, errors_first, _ = supply_post.window_errors(first, WINDOW)
    _, errors_second, _ = supply_post.window_errors(second, WINDOW)
    assert errors_first[0] > 0 > errors_second[0]
    assert supply_post.jitter_pp(first, WINDOW) == pytest.approx(
        supply_post.jitter_pp(second, WINDOW), rel=1e-3)


@pytest.mark.parametrize("edges", [
    np.arange(5) * T_RING,
    np.arange(10) * T_RING,
    np.array([0, 1, 1, 2, 3, 4, 5, 6, 7, 8], dtype=float) * T_RING,
    np.array([0, 1, 2, np.nan, 4, 5, 6, 7, 8, 9], dtype=float) * T_RING,
])
def test_too_few_or_bad_edges_fail(edges):
    with pytest.raises(ValueError):
        supply_post.jitter_pp(edges, WINDOW)


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------
def test_tone_known_answer_beside_ring_ripple_and_drift():
    rng = np.random.default_rng(1)
    t = np.sort(rng.uniform(0, 1.2e-6, 60000))
    v = (0.82 + 0.5e-3 * np.sin(2 * math.pi * RIPPLE * t + 0.3)
         + 20e-3 * np.sin(2 * math.pi * 451e6 * t) + 1e3 * t)
    pp, drift = supply_post.tone_pp(t, v, RIPPLE, 100 * NS, 1.15e-6)
    assert pp == pytest.approx(1.0e-3, rel=0.02)
    assert drift == pytest.approx(1e-3, rel=0.1)


def test_tone_outside_waveform_fails():
    t = np.linspace(0, 200 * NS, 1000)
    with pytest.raises(ValueError):
        supply_post.tone_pp(t, np.sin(2 * math.pi * RIPPLE * t), RIPPLE, 100 * NS, 400 * NS)
    with pytest.raises(ValueError):
        supply_post.tone_pp(t, np.sin(2 * math.pi * RIPPLE * t), RIPPLE, 100 * NS, 150 * NS)


def test_delay_tone_known_answer():
    starts = 5 * NS + np.arange(16) * 25 * NS
    ends = starts + 5 * NS + 3 * PS * np.sin(2 * math.pi * RIPPLE * starts + 0.7)
    measured = supply_post.delays(starts, ends, 12.5 * NS)
    assert measured.mean() == pytest.approx(5 * NS, abs=1 * PS)
    # four phases a ripple period are sampled, the fit gives the worst phase
    assert supply_post.sampled_tone_pp(starts, measured, RIPPLE) == pytest.approx(6 * PS, rel=0.01)


def test_delay_takes_the_next_end_edge():
    starts = np.array([0.0, 25.0, 50.0]) * NS
    ends = np.array([-1.0, 4.0, 29.5, 54.2]) * NS
    assert supply_post.delays(starts, ends, 12.5 * NS) == pytest.approx(np.array([4.0, 4.5, 4.2]) * NS)


def test_missing_end_edge_fails():
    starts = np.array([0.0, 25.0, 50.0]) * NS
    with pytest.raises(ValueError):
        supply_post.delays(starts, np.array([4.0, 29.0]) * NS, 12.5 * NS)
    with pytest.raises(ValueError):
        supply_post.delays(starts, np.array([4.0, 40.0, 54.0]) * NS, 12.5 * NS)


def test_one_phase_only_fails():
    times = np.arange(8) * 100 * NS
    with pytest.raises(ValueError):
        supply_post.sampled_tone_pp(times, np.full(8, 5 * NS), RIPPLE)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------
def write_waves(path, stop=460 * NS, amplitude=10 * PS, dtc_swing=3 * PS):
    t = np.arange(0, stop, 10 * PS)
    edges = modulated_edges(amplitude, count=int(stop / T_RING) + 2)
    # tap_p - tap_n rises through zero at every edge
    position = np.interp(t, edges, np.arange(edges.size))
    tap_p = 0.4 + 0.2 * np.sin(2 * math.pi * position)
    tap_n = 0.4 - 0.2 * np.sin(2 * math.pi * position)
    vdd = 1.14 + 5e-3 * np.sin(2 * math.pi * RIPPLE * t)
    vreg = 0.82 + 0.25e-3 * np.sin(2 * math.pi * RIPPLE * t + 1)
    vdtc = 0.83 + 0.1e-3 * np.sin(2 * math.pi * RIPPLE * t + 2)
    references = 5 * NS + np.arange(int(stop / (25 * NS)) + 1) * 25 * NS
    ref_in = np.zeros_like(t)
    dtc = -np.ones_like(t) * 0.4
    for edge in references:
        ref_in += 1.14 * (np.clip((t - edge) / (40 * PS) + 0.5, 0, 1)
                          - np.clip((t - edge - 12.5 * NS) / (40 * PS) + 0.5, 0, 1))
        delay = 5 * NS + dtc_swing / 2 * np.sin(2 * math.pi * RIPPLE * edge + 0.7)
        dtc += 0.8 * ((t > edge + delay - 50 * PS) & (t < edge + delay + 4 * NS)) * np.clip((t - edge - delay + 50 * PS) / (100 * PS), 0, 1)
    columns = [t, tap_p, tap_n, vdd, vreg, vdtc, ref_in, dtc / 2, -dtc / 2]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_script_known_answer(tmp_path):
    write_waves(tmp_path / "supply_waves.txt")
    (tmp_path / "supply_times.txt").write_text("50e-9 450e-9 1e7 2.5e-8\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures_of(done.stdout)
    assert result["jitter_pp_ps"] == pytest.approx(28.3, rel=0.05)
    assert result["jitter_mean_period_pp_ps"] == pytest.approx(28.3, rel=0.05)
    assert result["ring_mhz"] == pytest.approx(450, rel=1e-3)
    assert result["vdd_ripple_mvpp"] == pytest.approx(10, rel=0.01)
    assert result["vreg_ripple_mvpp"] == pytest.approx(0.5, rel=0.02)
    assert result["vreg_rejection_db"] == pytest.approx(26.0, abs=0.2)
    assert result["vdtc_rejection_db"] == pytest.approx(34.0, abs=0.2)
    assert result["dtc_delay_ns"] == pytest.approx(5.0, abs=0.01)
    assert result["dtc_jitter_pp_ps"] == pytest.approx(3.0, rel=0.05)


@pytest.mark.parametrize("waves, times", [
    (None, "50e-9 450e-9 1e7 2.5e-8\n"),
    ("supply_waves_garbled.txt", "50e-9 450e-9 1e7 2.5e-8\n"),
    ("supply_waves_columns.txt", "50e-9 450e-9 1e7 2.5e-8\n"),
    ("generated", "50e-9 450e-9 1e7\n"),
    ("generated", "450e-9 50e-9 1e7 2.5e-8\n"),
    ("generated", "50e-9 450e-9 ten 2.5e-8\n"),
    ("generated", None),
])
def test_script_fails_on_missing_or_garbled_input(tmp_path, waves, times):
    if waves == "generated":
        write_waves(tmp_path / "supply_waves.txt")
    elif waves is not None:
        (tmp_path / "supply_waves.txt").write_text((CASES / waves).read_text())
    if times is not None:
        (tmp_path / "supply_times.txt").write_text(times)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "jitter_pp_ps" not in done.stdout


def test_script_fails_without_ring_edges(tmp_path):
    write_waves(tmp_path / "supply_waves.txt", amplitude=0)
    data = np.loadtxt(tmp_path / "supply_waves.txt")
    data[:, 1] = 0.4
    data[:, 2] = -0.4
    np.savetxt(tmp_path / "supply_waves.txt", data, fmt="%.12e")
    (tmp_path / "supply_times.txt").write_text("50e-9 450e-9 1e7 2.5e-8\n")
    done = run_script(tmp_path)
    assert done.returncode != 0

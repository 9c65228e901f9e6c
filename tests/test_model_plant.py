# ==============================================================================
# test_model_plant.py   plant, noise and loop of the sampled model
# ==============================================================================
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures, loop, noise, params  # noqa: E402
from model.controller import CONTROL, Outputs  # noqa: E402
from model.plant import Plant, Tuning  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_params_tt.json"
PS = 1e-12
F_REF = 40e6


@pytest.fixture
def corner():
    return params.load(EXAMPLE)


def quiet(corner, fcw=11):
    """Ring exactly at fcw * f_ref under injection, ideal DTC, no offsets."""
    ring = dataclasses.replace(corner.ring, tuning_band_dac_hz=[[7, 0, 0.9 * fcw * F_REF],
                               [7, 511, 1.1 * fcw * F_REF]], injected_offset_lsb=0.0,
                               rise_fall_ps=0.0)
    tdc = dataclasses.replace(corner.tdc, offset_rise_ps=0.0, offset_fall_ps=0.0,
                              detection_offset_ps=0.0)
    dtc = dataclasses.replace(corner.dtc, swap_offset_ps=0.0)
    return dataclasses.replace(corner, ring=ring, tdc=tdc, dtc=dtc)


def codes(dac=255.5, swap=0, fine=0, mc=2, inj_en=1, skip_n=1, trim=0):
    return Outputs(band=7, dac=dac, dtc_coarse=0, dtc_fine=fine, swap=swap, mc=mc,
                   inj_en=inj_en, en=1, locked=0, cal_fail=0, state="track", u=0.0, g=0,
                   o=0, rdata=0, skip_n=skip_n, trim=trim)


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------
def test_tuning_points_and_injected_offset(corner):
    tuning = Tuning(corner.ring)
    band, dac, f_hz = corner.ring.tuning_band_dac_hz[60]
    assert tuning.frequency_hz(band, dac) == pytest.approx(f_hz)
    # the injected ring at code c runs as the free ring at c - offset (-9 here)
    assert tuning.frequency_hz(band, dac, injected=True) == pytest.approx(
        tuning.frequency_hz(band, dac + 9))
    assert tuning.code(band, f_hz) == pytest.approx(dac, abs=1e-6)


# ------------------------------------------------------------------------------
# Injection, TDC sign and divider
# ------------------------------------------------------------------------------
def test_locked_ring_has_no_error(corner):
    plant = Plant(quiet(corner), noise_mode="off", start_error_s=0.0)
    errors = [plant.step(codes())[2] for _ in range(20)]
    assert np.max(np.abs(errors[1:])) < 1e-3 * PS


@pytest.mark.parametrize("swap", [0, 1])
def test_slow_ring_is_late(corner, swap):
    # 2 LSB slow: 1.8 ps a ring period, 20 ps over 11 periods. The code
    # moves at the falling edge, so the first injection sees half of it.
    plant = Plant(quiet(corner), noise_mode="off", start_error_s=0.0)
    plant.step(codes(swap=swap))
    expected = 11 * (1 / (11 * F_REF * (1 - 0.2 * 2 / 511)) - 1 / (11 * F_REF))
    first = plant.step(codes(dac=253.5, swap=swap))[2]
    tdc_q, _, error, _ = plant.step(codes(dac=253.5, swap=swap))
    assert first == pytest.approx(expected / 2, rel=0.02)
    assert error == pytest.approx(expected, rel=0.02)
    # a late ring edge reads 0 on a rising and 1 on a falling injected edge
    assert tdc_q == swap


# ------------------------------------------------------------------------------
# Detection offset, trim and skipped injections
# ------------------------------------------------------------------------------
def test_detection_offset_follows_the_trim(corner):
    # tt defaults: 82 ps early at code 0, 4.5 ps later a code
    plant = Plant(corner, noise_mode="off")
    assert plant.detection_offset_s(0) == pytest.approx(-82 * PS)
    assert plant.detection_offset_s(20) == pytest.approx(8 * PS)


@pytest.mark.parametrize("trim, tdc_q", [(0, 0), (15, 1)])
def test_trim_moves_the_decision(corner, trim, tdc_q):
    # 2 LSB slow: the ring edge comes 20 ps late. The TDC decides 40 ps early
    # at code 0 and 27.5 ps late at code 15, so only the latter sees it early.
    slow = quiet(corner)
    slow = dataclasses.replace(slow, tdc=dataclasses.replace(
        slow.tdc, detection_offset_ps=-40.0, trim_step_ps=4.5))
    plant = Plant(slow, noise_mode="off", start_error_s=0.0)
    plant.step(codes(trim=trim))
    plant.step(codes(dac=253.5, trim=trim))
    sampled, _, error, _ = plant.step(codes(dac=253.5, trim=trim))
    assert error == pytest.approx(19.9 * PS, abs=0.5 * PS)
    assert sampled == tdc_q


@pytest.mark.parametrize("disturbance_ps", [0.0, 10.0])
def test_skipped_injection_doubles_the_drift(corner, disturbance_ps):
    slow = quiet(corner)
    slow = dataclasses.replace(slow, tdc=dataclasses.replace(
        slow.tdc, skip_disturbance_ps=disturbance_ps))
    plant = Plant(slow, noise_mode="off", start_error_s=0.0)
    plant.step(codes())
    plant.step(codes(dac=253.5))
    single = plant.step(codes(dac=253.5))[2]
    _, _, skipped, edges = plant.step(codes(dac=253.5, skip_n=0))
    after = plant.step(codes(dac=253.5))[2]
    again = plant.step(codes(dac=253.5))[2]
    assert math.isnan(skipped) and math.isnan(plant.t_inj) is False
    assert edges.size == 11
    assert after == pytest.approx(2 * single + disturbance_ps * PS, rel=0.02)
    assert again == pytest.approx(single, rel=0.02)


def test_skipped_injection_keeps_the_divider_count(corner):
    plant = Plant(quiet(corner), noise_mode="off", start_error_s=0.0)
    levels = [plant.step(codes(mc=2, skip_n=0 if k % 16 == 8 else 1))[1] for k in range(41)]
    # divq toggles every second period from the first, skips or not
    assert all(levels[k] != levels[k + 1] for k in range(1, 40, 2)), levels


def test_injected_edge_follows_dtc(corner):
    plant = Plant(quiet(corner), noise_mode="off", start_error_s=0.0)
    for _ in range(3):
        plant.step(codes())
    _, _, _, edges_s = plant.step(codes(fine=100))
    delay = corner.dtc.fine_ps[100] * PS
    # the ring was 190 ps early, and the injection leaves 0.05 % of it
    assert np.min(np.abs(edges_s - (3 / F_REF + delay))) < 0.2 * PS


def test_divq_edge_every_second_cycle(corner):
    plant = Plant(quiet(corner), noise_mode="off")
    divq = [plant.step(codes(mc=2))[1] for _ in range(41)]
    assert np.count_nonzero(np.diff(divq)) == 20


def test_free_ring_counts_its_frequency(corner):
    # injection off, ratio 16: one divq edge every 32 ring periods
    plant = Plant(quiet(corner), noise_mode="off")
    divq = [plant.step(codes(mc=7, inj_en=0))[1] for _ in range(2048)]
    assert np.count_nonzero(np.diff(divq)) == pytest.approx(2048 * 11 / 32, abs=1)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_white_fm_accumulation(corner):
    # L = L0 (f1/f)^2 gives sigma^2 = L0 f1^2 tau / f0^2
    white = dataclasses.replace(corner.ring, phase_noise_dbc_hz={"white": [[4e7, -132], [4e8, -152]]},
                                noise_carrier_hz=450e6)
    corner = dataclasses.replace(corner, ring=white)
    expected = math.sqrt(10 ** -13.2 * 4e7 ** 2 * 25e-9) / 450e6
    assert noise.accumulated_jitter_s(corner, 25e-9) == pytest.approx(expected, rel=0.02)


def test_held_edge_jitter_integrates_to_sigma():
    f = np.linspace(1, 2e9, 2_000_001)
    level = noise.held_edge_jitter(1 * PS, f, F_REF, 450e6)
    assert noise.integrated_s(level, f, 450e6, 1, 2e9) == pytest.approx(1 * PS, rel=0.01)


def test_realigned_white_fm_floor():
    # x(t) - x(t_k) of a Wiener process has a floor of c T^2 / 3, which is
    # 4 pi^2 / 3 times L(f_ref); aliases end at half the carrier (2.7 % short)
    level = lambda x: 1e-13 * (F_REF / x) ** 2
    floor = noise.realigned(level, np.array([1e4]), F_REF, 450e6)[0]
    assert floor == pytest.approx(4 * math.pi ** 2 / 3 * 1e-13, rel=0.05)


def test_realignment_high_passes_ring_noise(corner):
    f = np.array([1e4, 1e5])
    level = lambda x: 10 ** (noise.dbc_hz(corner.ring.phase_noise_dbc_hz["white"], x) / 10)
    shaped = noise.realigned(level, f, F_REF, 450e6)
    assert np.all(shaped < 1e-3 * level(f))


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
def test_bandwidth_of_a_slow_loop(corner):
    # small loop gain L: f_3dB close to L f_ref / (2 pi)
    sigma = 20 * PS
    band, code = loop.presets(corner, 11.25)
    f3 = figures.bandwidth_hz(corner, figures.loop_gain(corner, sigma, band, code))
    tuning = Tuning(corner.ring)
    slope = tuning.frequency_hz(band, code + 1, True) - tuning.frequency_hz(band, code, True)
    gain = 2 ** -5 * math.sqrt(2 / math.pi) / sigma * slope / (11.25 * F_REF) / F_REF
    assert f3 == pytest.approx(gain * F_REF / (2 * math.pi), rel=0.1)


def test_lock_from_presets(corner):
    record = loop.run(corner, 11.25, 400, seed=1)
    assert loop.first_lock(record) is not None
    assert loop.lock_time_s(record) < 5e-6


def test_step_response_starts_at_the_step(corner):
    band, dac = loop.presets(corner, 11.0)
    response = loop.step_response(corner, 11.0, band, dac, 100 * PS, 60)
    assert response[0] == pytest.approx(100 * PS)
    assert abs(np.mean(response[-16:])) < 20 * PS


@pytest.mark.parametrize("shift_ps", [60, -60])
def test_step_response_follows_a_detection_step(corner, shift_ps):
    # With the gear held at 1 LSB the loop walks its balance to the moved
    # decision point; the errors up to the step's own injection are the same.
    tdc = dataclasses.replace(corner.tdc, offset_rise_ps=0.0, offset_fall_ps=0.0, detection_offset_ps=0.0)
    corner = dataclasses.replace(corner, tdc=tdc)
    band, dac = loop.presets(corner, 11.0)
    held = {CONTROL: 1 | 2 | 8}
    still = loop.step_response(corner, 11.0, band, dac, 0.0, 30, overrides=held)
    moved = loop.step_response(corner, 11.0, band, dac, 0.0, 30, overrides=held,
                               detection_step=(5, shift_ps * PS))
    assert moved[:6] == pytest.approx(still[:6])
    assert np.mean(moved[-8:]) - np.mean(still[-8:]) == pytest.approx(shift_ps * PS, abs=10 * PS)


def test_calibration_holds_at_a_slow_swap_pattern(corner):
    # At FCW 11.1 the swap bit stays for five cycles. Only the cycles where
    # it changes carry the offset of the inverted edge, so a calibration that
    # regresses on s itself integrates the TDC's rise and fall offsets from
    # every other cycle and walks o to its rail.
    record = loop.run(corner, 11.1, figures.SETTLE_CYCLES + figures.MEASURE_CYCLES,
                      noise_mode="decision")
    assert np.max(np.abs(record.o)) < 64
    assert figures.misalignment_ps(corner, record=record) < 8


# ------------------------------------------------------------------------------
# Capture, divider timing and edges
# ------------------------------------------------------------------------------
def test_pull_table_known_values(corner):
    plant = Plant(quiet(corner), noise_mode="off")
    assert plant.pull_share_at(-900 * PS) == pytest.approx(0.17)
    assert plant.pull_share_at(-100 * PS) == pytest.approx(0.9995)
    assert plant.pull_share_at(300 * PS) == pytest.approx(0.9995)
    assert plant.pull_share_at(830 * PS) == pytest.approx(-0.9)
    # halfway from 400 to 830 ps late
    assert plant.pull_share_at(615 * PS) == pytest.approx((0.9995 - 0.9) / 2)
    with pytest.raises(ValueError):
        Plant(quiet(corner), pull=((0.0, -400.0), (1.0, 0.17)))
    with pytest.raises(ValueError):
        Plant(quiet(corner), pull=((-400.0, 0.0), (0.17,)))


@pytest.mark.parametrize("start_ps, kept", [(-600, 0.83), (200, 0.0005), (830, 1.9)])
def test_injection_pulls_by_the_table(corner, start_ps, kept):
    # A ring at exactly the word: the next injection sees the error that the
    # first one left, wrapped into half a period either way
    plant = Plant(quiet(corner), noise_mode="off", start_error_s=start_ps * PS)
    first = plant.step(codes(mc=2))[2]
    second = plant.step(codes(mc=2))[2]
    period = 1 / (11 * F_REF)
    left = (kept * start_ps * PS + period / 2) % period - period / 2
    assert first == pytest.approx(start_ps * PS)
    assert second == pytest.approx(left, abs=0.5 * PS)


def test_ring_outside_capture_runs_free(corner):
    # 6 % fast under injection: the divider counts most of the ring's own
    # extra edges (the weak pull holds back a little) and the TDC samples a
    # beat, against one toggle every second period when captured
    plant = Plant(quiet(corner), noise_mode="off", start_error_s=0.0)
    plant.frequency_scale = 1.06
    toggles, signs = 0, []
    for _ in range(400):
        tdc_q, _, _, _ = plant.step(codes(mc=2))
        toggles += len(plant.divq_toggles)
        signs.append(tdc_q)
    extra = toggles - 200
    assert 0.6 * 12 <= extra <= 12
    assert np.count_nonzero(np.diff(signs)) > 40


def test_captured_terminal_count_after_the_edge(corner):
    # In lock divq changes 2 to 5 ns after the reference edge, every second period
    plant = Plant(quiet(corner), noise_mode="off", start_error_s=0.0)
    times, periods = [], []
    for k in range(60):
        plant.step(codes(mc=2, fine=(37 * k) % 128))
        times += plant.divq_toggles
        periods.append(len(plant.divq_toggles))
    assert periods[10:] == [1, 0] * 25 or periods[10:] == [0, 1] * 25
    assert 2e-9 <= min(times[5:]) and max(times[5:]) <= 5e-9
    assert plant.divq_rise in (0, 1)


def test_edges_neither_doubled_nor_dropped(corner):
    # Just above an integer word u crosses its wrap slowly, and the ring's
    # phase step at the period boundary once gave pairs of edges 1 to 3 ps
    # apart and dropped others
    record = loop.run(corner, 11 + 2 ** -8, 4000, seed=3)
    edges_s = loop.settled(record, 1000)
    period = 1 / ((11 + 2 ** -8) * F_REF)
    assert np.min(np.diff(edges_s)) > 0.5 * period
    assert edges_s.size == pytest.approx(3000 * (11 + 2 ** -8), abs=2)


@pytest.mark.parametrize("disturbance_ps", [8.0, -8.0])
def test_static_error_follows_the_skip_disturbance(corner, disturbance_ps):
    # The trim starts at the reset preset 32 and settles where the decision
    # meets the unmoved grid, (82 - 3.2) / 4.5 = 17.5, moved by the
    # disturbance over the step; what is left at out is the disturbance.
    moved = dataclasses.replace(corner, tdc=dataclasses.replace(
        corner.tdc, skip_disturbance_ps=disturbance_ps))
    trim, jump = figures.static_error(moved)
    assert trim == pytest.approx(17.5 - disturbance_ps / 4.5, abs=0.6)
    assert jump == pytest.approx(disturbance_ps * PS, abs=2 * PS)


def test_start_error_at_the_first_injection_only(corner):
    # A restart of injection meets the ring where it ran to, not the start
    # error again: the ring is 2 LSB slow, so the injection after two
    # periods off sees three periods of its drift
    plant = Plant(quiet(corner), noise_mode="off", start_error_s=-300 * PS)
    first = plant.step(codes(dac=253.5))[2]
    for _ in range(5):
        single = plant.step(codes(dac=253.5))[2]
    plant.step(codes(dac=253.5, inj_en=0))
    plant.step(codes(dac=253.5, inj_en=0))
    again = plant.step(codes(dac=253.5))[2]
    assert first == pytest.approx(-300 * PS)
    assert single == pytest.approx(19.6 * PS, abs=0.2 * PS)
    assert again == pytest.approx(3 * single, rel=0.02)

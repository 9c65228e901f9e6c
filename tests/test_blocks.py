# ==============================================================================
# test_blocks.py   Known-answer tests of the block measurements
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import blocks  # noqa: E402

PS = 1e-12
NS = 1e-9
T_RING = 1 / 450e6


# ------------------------------------------------------------------------------
# Edges and delays
# ------------------------------------------------------------------------------
def test_frequency_known():
    edges = 3 * NS + T_RING * np.arange(12)
    assert blocks.frequency(edges) == pytest.approx(450e6, rel=1e-9)


@pytest.mark.parametrize("edges", [[1 * NS], [2 * NS, 1 * NS], [1 * NS, math.nan], "edges"])
def test_frequency_garbled(edges):
    with pytest.raises(ValueError):
        blocks.frequency(edges)


def test_stage_delays_known():
    inputs = np.arange(5) * T_RING
    outputs = inputs + 130 * PS
    delays = blocks.stage_delays(inputs, outputs, 1 * NS)
    assert delays == pytest.approx(np.full(5, 130 * PS))


def test_stage_delays_missing_edge():
    inputs = np.arange(5) * T_RING
    outputs = np.delete(inputs + 130 * PS, 2)
    with pytest.raises(ValueError, match="no output edge within"):
        blocks.stage_delays(inputs, outputs, 1 * NS)


def test_stage_delays_empty():
    with pytest.raises(ValueError):
        blocks.stage_delays([5 * NS], [1 * NS], 1 * NS)


# ------------------------------------------------------------------------------
# Fine DTC table
# ------------------------------------------------------------------------------
WEIGHTS = np.array([2.0, 4.1, 8.0, 15.9, 32.2, 64.0, 128.3]) * PS
CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127]


def _delays(codes):
    return [1 * NS + sum(WEIGHTS[bit] for bit in range(7) if code >> bit & 1) for code in codes]


@pytest.mark.parametrize("order", [1, -1])
def test_fine_table_known(order):
    codes = CODES[::order]
    delays = _delays(codes)
    delays[codes.index(127)] += 3 * PS
    table, weights, residue = blocks.fine_table(codes, delays)
    assert weights == pytest.approx(WEIGHTS)
    assert table[5] - table[0] == pytest.approx(WEIGHTS[0] + WEIGHTS[2])
    assert table[127] - table[0] == pytest.approx(WEIGHTS.sum())
    assert residue == {127: pytest.approx(3 * PS)}


@pytest.mark.parametrize("codes", [[0, 1, 2, 4, 8, 16, 32], [1, 2, 4, 8, 16, 32, 64], [0, 0, 1, 2, 4, 8, 16, 32, 64]])
def test_fine_table_missing(codes):
    with pytest.raises(ValueError):
        blocks.fine_table(codes, _delays(codes))


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------
def _kicked(kicks, shifts, period=T_RING):
    reference = 1 * NS + period * np.arange(80)
    kicked = reference.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[reference > kick] += shift
    return reference, kicked


def test_phase_shifts_and_isf_known():
    period = T_RING
    kicks = 10 * NS + np.arange(8) * 3.125 * period
    shifts = np.array([2, -1, 0.5, 3, -2, 1, 0, 4]) * PS
    reference, kicked = _kicked(kicks, shifts)
    found = blocks.phase_shifts(kicks, kicked, reference, period)
    assert found == pytest.approx(shifts, abs=1e-18)

    # a kick that delays the ring has a negative sensitivity
    charge = 1e-15
    phase, gamma = blocks.isf(kicks, found, reference, period, charge)
    assert np.all(np.diff(phase) > 0)
    first = np.argmin(np.abs(phase - ((kicks[0] - 1 * NS) / period) % 1))
    assert gamma[first] == pytest.approx(-2 * np.pi * 2 * PS / period / charge)


def test_phase_shifts_slipped_train():
    reference = 1 * NS + T_RING * np.arange(40)
    with pytest.raises(ValueError, match="do not pair up"):
        blocks.phase_shifts([10 * NS], reference + T_RING / 2, reference, T_RING)


def test_phase_shifts_kick_before_edges():
    reference = 1 * NS + T_RING * np.arange(40)
    with pytest.raises(ValueError, match="too few edges"):
        blocks.phase_shifts([0.5 * NS], reference, reference, T_RING)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_white_flicker_known(order):
    frequencies = np.geomspace(1e3, 1e10, 29)
    density = np.sqrt(4e-24 + 2e-18 / frequencies)
    white, flicker = blocks.white_flicker(frequencies[::order][::order], density)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-6)


@pytest.mark.parametrize("density", [[1e-12, -1e-12, 1e-12], [1e-12, math.nan, 1e-12], [1e-12, 1e-12]])
def test_white_flicker_garbled(density):
    with pytest.raises(ValueError):
        blocks.white_flicker([1e3, 1e6, 1e9], density)


def test_phase_noise_known():
    grid = np.arange(16) / 16
    gamma = np.full(16, 2e13)
    phases = np.arange(4) / 4
    white = np.full(4, 1e-23)
    flicker = np.full(4, 1e-17)
    offsets = np.array([1e5, 1e6])
    level = blocks.phase_noise(offsets, grid, gamma, phases, white, flicker, 10)
    omega2 = (2 * np.pi * offsets) ** 2
    expected = 10 * np.log10(10 * (gamma[0] ** 2 * 1e-23 + gamma[0] ** 2 * 1e-17 / offsets) / omega2 / 2)
    assert level == pytest.approx(expected)


def test_phase_noise_flicker_cancels_on_odd_isf():
    grid = np.arange(32) / 32
    gamma = 2e13 * np.sin(2 * np.pi * grid)
    phases = np.arange(8) / 8
    without = blocks.phase_noise([1e4], grid, gamma, phases, np.full(8, 1e-23), np.zeros(8), 10)
    with_flicker = blocks.phase_noise([1e4], grid, gamma, phases, np.full(8, 1e-23), np.full(8, 1e-17), 10)
    assert with_flicker == pytest.approx(without, abs=1e-6)


@pytest.mark.parametrize("phases", [[0.0, 1.0], [0.0, -0.5]])
def test_phase_noise_garbled(phases):
    with pytest.raises(ValueError):
        blocks.phase_noise([1e6], [0.0, 0.5], [1.0, 1.0], phases, [1e-23, 1e-23], [0.0, 0.0], 10)


def test_ramp_jitter_known():
    # 1e-22 A^2/Hz over 1 ns at 100 uA: sqrt(5e-32) / 1e-4
    assert blocks.ramp_jitter(1e-22, 100e-6, 1 * NS) == pytest.approx(math.sqrt(5e-32) / 1e-4)
    with pytest.raises(ValueError):
        blocks.ramp_jitter(1e-22, 0.0, 1 * NS)


# ------------------------------------------------------------------------------
# Files and netlists
# ------------------------------------------------------------------------------
def test_raw_known():
    vectors = blocks.read_raw_ascii(CASES / "blocks_noise.txt")
    assert vectors["frequency"] == pytest.approx([1e3, 1e6, 1e9])
    assert vectors["onoise_n.xst.xnp5.nsg13_lv_nmos"] == pytest.approx([1e-10, 1e-11, 1e-12])


@pytest.mark.parametrize("case", ["blocks_noise_short.txt", "blocks_noise_text.txt", "absent.raw",
                                  "measure_wrdata_pairs.txt"])
def test_raw_garbled(case):
    with pytest.raises(ValueError):
        blocks.read_raw_ascii(CASES / case)


def test_ring_stage_follows_the_cell():
    cells = (ROOT / "cells" / "ring.spice").read_text()
    text = blocks.ring_stage(cells, 5)
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_stage5 vreg vss vbn b0 b1 b2 b3 in_p in_n out_p out_n"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert devices["xpp5"][1:3] == ["out_p", "in_p"]
    assert devices["xnn5"][1:3] == ["out_n", "in_n"]
    assert "xs5" in devices and "xc5n3" in devices
    assert not any(name.endswith("4") for name in devices if name.startswith("xpp"))
    assert "cw_s4p" not in devices


def test_ring_stage_missing():
    with pytest.raises(blocks.BenchError):
        blocks.ring_stage(".subckt ring a b\nr1 a b 1\n.ends ring\n", 5)
    with pytest.raises(blocks.BenchError):
        blocks.ring_stage("* nothing\n", 1)


def test_tdc_noise_known():
    cells = (".subckt tdc vdd vss\nxchp hold_p vss cap_cmim w=2.4u l=2.4u\n"
             "xchn hold_n vss cap_cmim w=2.4u l=2.4u\n.ends tdc\n")
    capacitance = 1.5e-15 * 2.4 * 2.4 + 40e-18 * 2 * 4.8
    expected = math.sqrt(2 * blocks.BOLTZMANN * 300 / capacitance) / 10e-3 * PS
    assert blocks.tdc_decision_noise(cells, 10e-3 / PS) == pytest.approx(expected)
    with pytest.raises(blocks.BenchError):
        blocks.tdc_decision_noise(cells.replace("xchn", "xchq"), 1.0)


def test_read_waves_drops_repeated_stop(tmp_path):
    case = tmp_path / "waves.txt"
    case.write_text("0 0.1\n1e-9 0.2\n2e-9 0.3\n2e-9 0.3\n")
    time, value = blocks.read_waves(case, ["a"])["a"]
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(value) == [0.1, 0.2, 0.3]


def test_read_waves_repeated_inside(tmp_path):
    case = tmp_path / "waves.txt"
    case.write_text("0 0.1\n1e-9 0.2\n1e-9 0.25\n2e-9 0.3\n")
    with pytest.raises(ValueError, match="does not increase"):
        blocks.read_waves(case, ["a"])
    with pytest.raises(ValueError):
        blocks.read_waves(tmp_path / "absent.txt", ["a"])


# ------------------------------------------------------------------------------
# Detection offset, trim step and the skipped period
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_trim_step_known(order):
    trims = np.array([0, 16, 32, 48, 63])[::order]
    leads = -210 * PS + 4.3 * PS * trims
    assert blocks.trim_step(trims, leads) == pytest.approx(4.3 * PS)


@pytest.mark.parametrize("trims, leads", [([0, 63], [0.0, -1e-10]), ([32, 32], [0.0, 1e-10]),
                                          ([0], [0.0]), ([0, 63], [0.0, math.nan]), ([0, 16, 63], [0.0, 1e-11])])
def test_trim_step_garbled(trims, leads):
    with pytest.raises(ValueError):
        blocks.trim_step(trims, leads)


def test_detection_offset_known():
    # tdc_q changes at trim 23 where the grid jumps back 30 ps: the decision
    # is 30 ps late there, 3 ps of which the plant takes from offset_rise
    offset, zero = blocks.detection_offset(-30 * PS, 23.0, 4.5 * PS, 3 * PS)
    assert offset == pytest.approx(27 * PS - 23 * 4.5 * PS)
    assert zero == pytest.approx(23 - 30 / 4.5)
    offset, zero = blocks.detection_offset(30 * PS, 23.0, 4.5 * PS, 3 * PS)
    assert zero == pytest.approx(23 + 30 / 4.5)
    with pytest.raises(ValueError):
        blocks.detection_offset(30 * PS, 23.0, -4.5 * PS, 0.0)
    with pytest.raises(ValueError):
        blocks.detection_offset(math.nan, 23.0, 4.5 * PS, 0.0)


def test_skip_disturbance_known():
    # drift 20 ps a period, aligned point at -10 ps, skip adds 6 ps
    ordinary, aligned = 10 * PS, -10 * PS
    assert blocks.skip_disturbance(36 * PS, ordinary, aligned) == pytest.approx(6 * PS)
    assert blocks.skip_disturbance(24 * PS, ordinary, aligned) == pytest.approx(-6 * PS)
    with pytest.raises(ValueError):
        blocks.skip_disturbance(math.inf, ordinary, aligned)


@pytest.mark.parametrize("vreg, sign", [(0.85, 1), (0.87, -1)])
def test_settled_jump_follows_vreg(vreg, sign):
    # a ring below the settled vreg runs slow, so at the settled level its
    # edges come earlier and the injection moves them later
    period = 1 / 440e6
    found = {"jump": -12 * PS, "ring_period": period, "vreg": vreg}
    moved = blocks.settled_jump(found, 0.86)
    settled = period / (1 + 1.2 * (0.86 - vreg) / vreg)
    assert moved == pytest.approx(-12 * PS - 11 * (settled - period))
    assert np.sign(moved + 12 * PS) == sign
    assert blocks.settled_jump(dict(found, vreg=0.86), 0.86) == pytest.approx(-12 * PS)

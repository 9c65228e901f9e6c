# ==============================================================================
# test_controller.py   RTL controller against its Python twin
# ==============================================================================
import random
import re
import shutil
import subprocess
import sys
from dataclasses import astuple, fields
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "tb_controller.sv"
LMS_BENCH = ROOT / "tests" / "rtl" / "tb_lms_calibration.sv"

sys.path.insert(0, str(ROOT / "model"))
import controller  # noqa: E402
from controller import Controller, Outputs  # noqa: E402

COMPARED = ("band", "dac", "dtc_coarse", "dtc_fine", "swap", "mc", "inj_en", "en", "locked",
            "cal_fail", "state", "u", "g", "o", "rdata", "skip_n", "trim")


# ------------------------------------------------------------------------------
# Behavioural plant
# ------------------------------------------------------------------------------
class Plant:
    """Ring, divider and TDC as the logic sees them at each falling edge.

    The ring runs at 700 MHz / (1 + 0.063 band) at code 0 and 20 % faster at
    code 511. Under injection the lock code lies `pull` codes below the
    free-running code. The ring restarts from each injected edge, so the sign
    also carries the change, from the last injection, of the DTC's error: its
    delay, r_true fine steps a coarse step, against the delay g_true u +
    o_true s that the phase calls for.

    The TDC decides offset + trim x trim_step codes early. A skipped
    injection (skip_n low after the update) leaves the ring running on, so
    the decision after it carries two periods of the ring's own error.
    """

    def __init__(self, fcw, pull=20, g_true=470, o_true=-6, r_true=94, noise=0.3, seed=1):
        self.fcw, self.pull, self.g_true, self.o_true = fcw, pull, g_true, o_true
        self.r_true = r_true
        self.noise, self.random = noise, random.Random(seed)
        self.phase, self.divq, self.injections, self.swap = 0.0, 0, 0, 0
        self.disturbance, self.divq_stuck, self.drift = 0.0, False, 0.0
        self.dtc_error = None
        self.offset, self.trim_step, self.drift_free = 0.0, 0.0, 0.0

    def frequency(self, band, code):
        return 700e6 / (1 + 0.063 * band) * (1 + 0.2 * code / 511)

    def lock_code(self, band):
        wanted = self.fcw * 40e6
        free = (wanted * (1 + 0.063 * band) / 700e6 - 1) / 0.2 * 511
        return free - self.pull + self.disturbance

    def edge(self, out):
        """tdc_q and divq for the falling edge after the update that gave out."""
        self.disturbance += self.drift
        if out.inj_en:
            self.injections += 1
            if self.injections % 2 == 0 and not self.divq_stuck:
                self.divq ^= 1
            dtc_error = (out.dtc_coarse * self.r_true + out.dtc_fine
                         - self.g_true * out.u - self.o_true * out.swap)
            last = dtc_error if self.dtc_error is None else self.dtc_error
            self.drift_free += out.dac - self.lock_code(out.band) + (dtc_error - last) / 8
            error = (self.drift_free + self.offset + out.trim * self.trim_step
                     + self.random.gauss(0.0, self.noise))
            tdc_q = int(error > 0) ^ out.swap
            self.dtc_error = dtc_error
            if out.skip_n:
                self.drift_free = 0.0
        else:
            self.injections = 0
            self.dtc_error, self.drift_free = None, 0.0
            self.phase += self.frequency(out.band, out.dac) / 40e6 / 32
            if self.phase >= 1.0:
                self.phase -= 1.0
                self.divq ^= 1
            tdc_q = self.random.getrandbits(1)
        return tdc_q, self.divq


# ------------------------------------------------------------------------------
# Stimulus cases
# ------------------------------------------------------------------------------
def fcw_writes(fcw):
    word = round(fcw * 2**16)
    return [(controller.FCW_LOW, word & 0xffff), (controller.FCW_HIGH, word >> 16)]


def search_case(run):
    # Band search at FCW 11.3, lock, calibration, then a step of 30 codes
    run.writes(0, [(controller.SEARCH, 7 << 12 | 20), (controller.LOCK, 4 << 8 | 16),
                   (controller.LOCK_COUNT, 16), (controller.STEP, 0xff)] + fcw_writes(11.3))
    run.event(2200, lambda plant: setattr(plant, "disturbance", 30.0))
    run.reads(2300, 2400)
    return 3200


def presets_case(run):
    # Preset codes, an FCW write that times out, a pinned integrator at each end
    run.writes(0, [(controller.CONTROL, 0b111), (controller.PRESET, 11 << 9 | 150),
                   (controller.SEARCH, 7 << 12 | 20), (controller.LOCK, 4 << 8 | 16),
                   (controller.LOCK_COUNT, 16), (controller.TIMEOUT, 400),
                   (controller.RESTART, 3)] + fcw_writes(11.0))
    run.event(500, lambda plant: setattr(plant, "divq_stuck", True))
    run.writes(600, [(controller.PRESET, 11 << 9 | 300)] + fcw_writes(11.6))
    run.event(1050, lambda plant: setattr(plant, "divq_stuck", False))
    run.event(2500, lambda plant: setattr(plant, "disturbance", -400.0))
    run.event(3300, lambda plant: setattr(plant, "disturbance", 0.0))
    run.event(3900, lambda plant: setattr(plant, "disturbance", 400.0))
    run.event(4600, lambda plant: setattr(plant, "disturbance", 0.0))
    run.reads(0, 40)
    return 5400


def cal_fail_case(run):
    # The offset needed lies beyond o's range, so the calibration fails
    run.plant.o_true = 400
    run.writes(0, [(controller.CONTROL, 0b111), (controller.PRESET, 10 << 9 | 110),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 16),
                   (controller.STEP, 0xf8)] + fcw_writes(11.25))
    run.reads(5000, 5100)
    # a DTC write clears cal_fail and loads R
    run.writes(5200, [(controller.DTC, 90 << 8 | 64)])
    run.reads(5210, 5240)
    return 5600


def windows_case(run):
    # A count window longer than the sign window, then the other way round
    run.writes(0, [(controller.CONTROL, 0b011), (controller.PRESET, 11 << 9 | 220),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 48)]
               + fcw_writes(11.25))
    run.writes(400, [(controller.LOCK, 8 << 8 | 40), (controller.LOCK_COUNT, 24)]
               + fcw_writes(11.25))
    run.reads(0, 40)
    return 800


class Run:
    def __init__(self, fcw):
        self.plant = Plant(fcw)
        self.planned_writes, self.events, self.read_windows = {}, {}, []

    def writes(self, first, pairs):
        for index, pair in enumerate(pairs):
            self.planned_writes[first + 3 + index] = pair

    def event(self, update, action):
        self.events[update] = action

    def reads(self, first, last):
        self.read_windows.append((first, last))


def carry_case(run):
    # Lock at 11.0, a new word while locked, a drift faster than tracking, a
    # divq edge out of place, then a word whose carried code lies near the
    # DAC's low end
    run.writes(0, [(controller.CONTROL, 0b011), (controller.PRESET, 11 << 9 | 200),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 16),
                   (controller.SEARCH, 7 << 12 | 20), (controller.SLOPE, 150 << 6)]
               + fcw_writes(11.0))
    run.writes(300, fcw_writes(11.2))
    run.event(700, lambda plant: setattr(plant, "drift", 1.5))
    run.event(760, lambda plant: setattr(plant, "drift", 0.0))
    run.event(1100, lambda plant: setattr(plant, "divq_stuck", True))
    run.event(1102, lambda plant: setattr(plant, "divq_stuck", False))
    run.writes(1500, fcw_writes(10.3))
    run.writes(2200, fcw_writes(10.05))
    run.reads(0, 40)
    return 4400


def carry_calibrated_case(run):
    # Lock and calibration at 11.25 from preset codes, then a new word that
    # carries the code, so the sequencer goes from TRACK or CALIBRATE
    # straight to ACQUIRE and the write alone restarts the LMS gear
    run.writes(0, [(controller.CONTROL, 0b111), (controller.PRESET, 10 << 9 | 110),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 16),
                   (controller.SLOPE, 150 << 6)] + fcw_writes(11.25))
    run.writes(2000, fcw_writes(11.3))
    run.reads(1990, 2030)
    return 2800


def gear_hold_case(run):
    # Preset codes 40 LSB off with the gear held, then released for a relock
    run.writes(0, [(controller.CONTROL, 0b1011), (controller.PRESET, 11 << 9 | 180),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 16)]
               + fcw_writes(11.0))
    run.writes(300, [(controller.CONTROL, 0b0011)] + fcw_writes(11.0))
    run.reads(0, 40)
    return 700


def trim_case(run):
    # The TDC decides 12 codes late at trim 0 and half a code less a trim
    # code; the trim starts at 40 and nulls the jump at 24, in fractional
    # mode with calibration and then at an integer word. Skips come every 8th
    # update, at an eighth of a code, then every 16th at a quarter.
    run.plant.offset, run.plant.trim_step = -12.0, 0.5
    run.writes(0, [(controller.CONTROL, 0b111), (controller.PRESET, 10 << 9 | 110),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 8 << 8 | 16),
                   (controller.STEP, 1 << 8 | 0x44), (controller.TRIM, 40 << 8 | 16)]
               + fcw_writes(11.25))
    run.writes(2600, [(controller.LOCK_COUNT, 16 << 8 | 16), (controller.STEP, 0x44)]
               + fcw_writes(11.0))
    run.reads(2500, 2560)
    return 4200


def trim_rail_case(run):
    # Integer mode with an offset the trim can't reach: the second lock
    # stage walks the trim to 0, and locked and cal_fail rise together
    run.plant.offset, run.plant.trim_step = 40.0, 0.5
    run.writes(0, [(controller.CONTROL, 0b011), (controller.PRESET, 11 << 9 | 150),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 3 << 8 | 16),
                   (controller.TRIM, 10 << 8 | 16)] + fcw_writes(11.0))
    return 1400


def trim_rail_locked_case(run):
    # The same without the second stage: the trim runs to 0 after lock and
    # cal_fail rises after 4096 updates there
    run.plant.offset, run.plant.trim_step = 40.0, 0.5
    run.writes(0, [(controller.CONTROL, 0b011), (controller.PRESET, 11 << 9 | 150),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 3 << 8 | 16),
                   (controller.STEP, 0x44), (controller.TRIM, 10 << 8 | 16)]
               + fcw_writes(11.0))
    return 5400


def walk_case(run):
    # The trim case with the second stage: the trim walks from 40 to its null
    # at 24 before lock. A missing terminal count then loses lock, and the
    # relock walks again from the trim reached. Last, a long walk (preset 63)
    # is broken by a drift that fails the sign window, and the first stage
    # starts it again.
    run.plant.offset, run.plant.trim_step = -12.0, 0.5
    run.writes(0, [(controller.CONTROL, 0b111), (controller.PRESET, 10 << 9 | 110),
                   (controller.LOCK, 4 << 8 | 16), (controller.LOCK_COUNT, 8 << 8 | 16),
                   (controller.STEP, 4 << 10 | 1 << 8 | 0x44), (controller.TRIM, 40 << 8 | 16)]
               + fcw_writes(11.25))
    run.event(1200, lambda plant: setattr(plant, "divq_stuck", True))
    run.event(1202, lambda plant: setattr(plant, "divq_stuck", False))
    run.writes(1800, [(controller.TRIM, 63 << 8 | 16)] + fcw_writes(11.0))
    run.event(1900, lambda plant: setattr(plant, "drift", 0.8))
    run.event(1960, lambda plant: setattr(plant, "drift", 0.0))
    run.reads(1700, 1760)
    return 3000


CASE_BUILDERS = {"search": (search_case, 11.3), "presets": (presets_case, 11.0),
                 "cal_fail": (cal_fail_case, 11.25), "windows": (windows_case, 11.25),
                 "gear_hold": (gear_hold_case, 11.0), "carry": (carry_case, 11.0),
                 "carry_calibrated": (carry_calibrated_case, 11.25),
                 "trim": (trim_case, 11.25), "trim_rail": (trim_rail_case, 11.0),
                 "trim_rail_locked": (trim_rail_locked_case, 11.0), "walk": (walk_case, 11.25)}


def stimulus(name):
    """Rows of (tdc_q, divq, we, addr, wdata), closed around the twin."""
    builder, fcw = CASE_BUILDERS[name]
    run = Run(fcw)
    length = builder(run)
    twin = Controller()
    rows, tdc_q, divq = [], 0, 0
    for update in range(length):
        if update in run.events:
            run.events[update](run.plant)
        we, address, wdata = 0, 0, 0
        if update in run.planned_writes:
            we, (address, wdata) = 1, run.planned_writes[update]
            twin.write(address, wdata)
        elif any(first <= update < last for first, last in run.read_windows):
            address = update % 16
            twin.select(address)
        rows.append((tdc_q, divq, we, address, wdata))
        out = twin.step(tdc_q, divq)
        run.plant.fcw = twin.fcw / 2**16
        tdc_q, divq = run.plant.edge(out)
    return rows


def case_path(name):
    return CASES / f"controller_{name}.txt"


def case_text(name):
    rows = stimulus(name)
    return f"{len(rows)}\n" + "".join(f"{t:x} {d:x} {w:x} {a:x} {v:04x}\n"
                                      for t, d, w, a, v in rows)


def write_cases():
    for name in CASE_BUILDERS:
        case_path(name).write_text(case_text(name))


def read_stimulus(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].strip().isdigit():
        raise ValueError(f"{path}: no update count")
    count = int(lines[0])
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != 5 or not all(re.fullmatch(r"[0-9a-f]+", part) for part in parts):
            raise ValueError(f"{path}:{number}: garbled line {line!r}")
        row = tuple(int(part, 16) for part in parts)
        if row[0] > 1 or row[1] > 1 or row[2] > 1 or row[3] > 15 or row[4] > 0xffff:
            raise ValueError(f"{path}:{number}: value out of range")
        rows.append(row)
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} updates against a count of {count}")
    return rows


# ------------------------------------------------------------------------------
# Twin and RTL
# ------------------------------------------------------------------------------
def replay(rows):
    twin = Controller()
    outputs = []
    for tdc_q, divq, we, address, wdata in rows:
        if we:
            twin.write(address, wdata)
        else:
            twin.select(address)
        outputs.append(twin.step(tdc_q, divq))
    return outputs


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check can't run")
    return path


def run_rtl(tmp_path, path):
    vvp = tmp_path / "tb_controller.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_controller", "-o", str(vvp)]
                           + [str(source) for source in RTL + [BENCH]],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    result = subprocess.run([tool("vvp"), "-n", str(vvp), f"+stimulus={path}"],
                            capture_output=True, text=True, timeout=600)
    return result


def rtl_outputs(log):
    outputs = []
    for line in log.splitlines():
        if not line.startswith("row "):
            continue
        values = [int(part, 16) for part in line.split()[2:]]
        if len(values) != 17 or any(value < 0 for value in values):
            raise ValueError(f"garbled RTL row {line!r}")
        band, dac, coarse, fine, swap, mc, inj_en, en, locked, cal_fail, state, residue, g, o, \
            rdata, skip_n, trim = values
        outputs.append(Outputs(band=band, dac=dac, dtc_coarse=coarse, dtc_fine=fine, swap=swap,
                               mc=mc, inj_en=inj_en, skip_n=skip_n, trim=trim, en=en,
                               locked=locked, cal_fail=cal_fail,
                               state=controller.STATES[state], u=residue / 65536, g=g,
                               o=controller.signed(o, 8), rdata=rdata))
    return outputs


def mismatches(expected, actual):
    """(update, name, twin, RTL) for every differing output; lengths must agree."""
    if len(expected) != len(actual):
        raise ValueError(f"{len(expected)} twin updates against {len(actual)} RTL updates")
    found = []
    for update, (twin, rtl) in enumerate(zip(expected, actual)):
        for name in COMPARED:
            if getattr(twin, name) != getattr(rtl, name):
                found.append((update, name, getattr(twin, name), getattr(rtl, name)))
    return found


# ------------------------------------------------------------------------------
# Tests of the twin alone
# ------------------------------------------------------------------------------
def test_twin_reset_and_wait():
    twin = Controller()
    outputs = [twin.step(0, 0) for _ in range(20)]
    # two edges of the synchroniser, then 16 updates of wait
    assert [out.en for out in outputs[:3]] == [0, 0, 1]
    assert all(out.state == "wait" for out in outputs[:18])
    assert outputs[18].state == "search"
    assert all((out.band, out.dac, out.mc, out.inj_en) == (8, 256, 7, 0) for out in outputs)


def test_twin_register_readback():
    twin = Controller()
    twin.step(0, 0)
    twin.step(0, 0)
    twin.write(controller.OFFSET, 0xfff3)
    twin.step(0, 0)
    twin.select(controller.OFFSET)
    assert twin.step(0, 0).o == -13
    assert twin.step(0, 0).rdata == 0xfff3
    twin.select(controller.GAIN)
    assert twin.step(0, 0).rdata == 496
    twin.select(controller.DTC)
    twin.step(0, 0)
    assert twin.step(0, 0).rdata == 88 << 8 | 64


def test_twin_gear_hold():
    outputs = replay(read_stimulus(case_path("gear_hold")))
    restart = next(update for update in range(300, len(outputs))
                   if outputs[update].inj_en and not outputs[update - 1].inj_en)

    def steps(first, last):
        return {abs(after.dac - before.dac)
                for before, after in zip(outputs[first:last], outputs[first + 1:last])
                if before.inj_en and after.inj_en and not after.locked}

    held = steps(0, 300)
    assert held == {0, 1} or held == {1}, held
    assert max(steps(restart, len(outputs))) == 8
    assert any(out.locked for out in outputs[:300])
    assert any(out.locked for out in outputs[restart:])
    assert any(out.rdata == 0b1011 for out in outputs[3:40] if out.state == "wait")


def carry_run():
    """The carry case replayed on the twin, with the twin kept at every update."""
    rows = read_stimulus(case_path("carry"))
    twin, states = Controller(), []
    for tdc_q, divq, we, address, wdata in rows:
        if we:
            twin.write(address, wdata)
        else:
            twin.select(address)
        out = twin.step(tdc_q, divq)
        states.append((out, twin.failures, twin.state))
    return states


def test_twin_carries_the_code_to_a_new_word():
    states = carry_run()
    outputs = [out for out, _, _ in states]

    def restart_after(update):
        return next(k for k in range(update, len(outputs)) if outputs[k].inj_en
                    and not outputs[k - 1].inj_en)

    # 11.0 to 11.2 at 150 codes per unit: 30 codes up, from the preset at 8 LSB
    before = outputs[300].dac
    first = restart_after(303)
    assert outputs[first - 1].dac == before + 30
    assert not any(out.state == "search" for out in outputs[300:first + 40])
    assert abs(outputs[first + 1].dac - outputs[first].dac) == 8
    # 10.3 to 10.05 leaves the code 37.5 codes lower, near the DAC's low end
    moved = outputs[2200].dac - 37.5
    assert moved < controller.CARRY_LOW
    assert any(out.state == "search" for out in outputs[2200:2210])


def test_twin_boost_follows_a_fast_drift():
    outputs = [out for out, _, _ in carry_run()]
    # 1.5 codes an update for 60 updates, with lock held, in the boost's
    # steps of 2 LSB
    assert all(out.locked for out in outputs[690:1090])
    steps = {abs(after.dac - before.dac) for before, after in zip(outputs[700:760], outputs[701:761])}
    assert max(steps) == 2
    assert 85 <= outputs[800].dac - outputs[699].dac <= 95


def test_twin_loses_lock_on_a_missing_terminal_count():
    states = carry_run()
    outputs = [out for out, _, _ in states]
    lost = next(k for k in range(1100, 1200) if not outputs[k].locked)
    assert lost - 1100 <= 5
    # the loss counts as a failure, and a lock held for a window clears it
    assert states[lost + 1][1] == 1
    relock = next(k for k in range(lost, len(outputs)) if outputs[k].locked)
    assert states[relock + 20][1] == 0
    assert states[relock + 10][1] == 1


def recapture_move(shift, after_update=False):
    """Code carried over a restart, less the last code under injection.

    The rising edge of ref_in at update k sees divq toggle at every odd k,
    3 ns after the edge before it. From update 60 on the toggles come shift
    periods off that place, and with after_update they come after the update
    instead, so the update sees each of them one period late. None when
    injection stays on.
    """
    twin = Controller({controller.CONTROL: 0b011, controller.PRESET: 11 << 9 | 150,
                       controller.LOCK: 4 << 8 | 16, controller.LOCK_COUNT: 16,
                       controller.FCW_LOW: 0, controller.FCW_HIGH: 11})

    def level(k):
        toggles = [j for j in range(1, min(k, 59) + 1) if j % 2]
        toggles += range(61 + shift, k + 1, 2)
        return len(toggles) % 2

    code, locked = None, False
    for k in range(200):
        divq = level(k) if after_update and k >= 60 else level(k + 1)
        out = twin.step(k % 2, divq, level(k))
        if out.inj_en:
            code, locked = out.dac, locked or out.locked
        elif k > 60:
            assert locked
            return twin.carried - code
    return None


def test_twin_recaptures_towards_the_terminal_count():
    # an early terminal count means a fast ring, a late one a slow ring
    assert recapture_move(-1) == -controller.RECAPTURE_STEP
    assert recapture_move(+1) == controller.RECAPTURE_STEP

    # a toggle that moves across the update alone is no misplaced count
    assert recapture_move(0) is None
    assert recapture_move(0, after_update=True) is None


# The slowest band that reaches the lowered target at code 256: 770 MHz /
# (1 + 0.063 band) against 408 and 496 MHz less 0.8 %
@pytest.mark.parametrize("fcw, band", [(10.2, 14), (12.4, 8)])
def test_twin_search_finds_lock_code(fcw, band):
    # A noiseless plant with pull 20 and the same offset in the register
    run = Run(fcw)
    word = round(fcw * 2**16)
    twin = Controller({controller.SEARCH: 11 << 12 | 20, controller.FCW_LOW: word & 0xffff,
                       controller.FCW_HIGH: word >> 16})
    tdc_q, divq = 0, 0
    for _ in range(30000):
        out = twin.step(tdc_q, divq)
        if out.state == "acquire":
            break
        tdc_q, divq = run.plant.edge(out)
    assert out.state == "acquire"
    assert out.band == band
    lock = run.plant.lock_code(out.band)
    # 8-code steps of the search and 0.2 % of count quantization
    assert abs(out.dac - lock) <= 12, (out.dac, lock)
    assert 32 <= out.dac <= 479


# corrected sign, u[k-1], u[k], s[k-1], s[k], a[k-1], a[k] and the moves of
# g and o in 2^-6 of a code and of R in 2^-8, at steps of 4 for g and o in
# the gear that lets R move (2^5, 2^0 and 2^6 times 4, 4 and 1). g moves only
# at a change of u of 0x8000 or more and R only at one below 0x4000, so no
# row moves both. The last rows lie at the edges of g's dead zone and of R's
# zone.
LMS_DIRECTIONS = [
    (1, 0x0800, 0x9000, 0, 1, 0, 0, -128, -4, 0),
    (0, 0x0800, 0x9000, 0, 1, 0, 0, +128, +4, 0),
    (1, 0xf000, 0x6000, 1, 0, 1, 0, +128, +4, 0),
    (0, 0xf000, 0x6000, 1, 0, 1, 0, -128, -4, 0),
    (1, 0x0800, 0x9000, 1, 0, 0, 0, -128, +4, 0),
    (0, 0xf000, 0x6000, 0, 1, 1, 1, -128, +4, 0),
    (1, 0x4000, 0x4000, 1, 1, 1, 0, 0, 0, +64),
    (0, 0x4000, 0x4000, 0, 0, 1, 0, 0, 0, -64),
    (0, 0x0000, 0x0000, 0, 0, 0, 0, 0, 0, 0),
    (1, 0x1000, 0x4fff, 0, 0, 0, 1, 0, 0, -64),
    (1, 0x1000, 0x5000, 0, 0, 0, 1, 0, 0, 0),
    (1, 0x0800, 0x87ff, 0, 0, 0, 0, 0, 0, 0),
    (1, 0x0800, 0x8800, 0, 0, 0, 0, -128, 0, 0),
    (0, 0x8800, 0x0801, 0, 0, 0, 0, 0, 0, 0),
]
READY_GEAR = {"g_shift": 5, "o_shift": 0}


def lms_twin(**state):
    """Twin released from reset, in CALIBRATE and locked, with state set."""
    twin = Controller()
    twin.reset_sync = 3
    twin.state, twin.inj_en, twin.locked = controller.S_CALIBRATE, 1, 1
    twin.__dict__.update(state)
    return twin


def lms_update(twin, sign, u, s, b, write=None):
    """One call of the twin's calibration with these applied values."""
    twin.corr_sign, twin.u_applied, twin.s_applied, twin.borrowed_applied = sign, u, s, b
    new = {}
    address, value = write or (None, 0)
    twin._calibration(new, address == controller.GAIN, address == controller.OFFSET,
                      address == controller.DTC, value, address == controller.FCW_HIGH)
    twin.__dict__.update(new)


def twin_lms_moves(sign, u_last, u, s_last, s, b_last, b, **state):
    twin = lms_twin(u_last=u_last, s_last=s_last, borrowed_last=b_last, **state)
    before = twin.g_level, twin.o_level, twin.r_level
    twin.corr_sign, twin.u_applied, twin.s_applied, twin.borrowed_applied = sign, u, s, b
    twin.step(0, 0)
    return tuple(after - level for after, level in
                 zip((twin.g_level, twin.o_level, twin.r_level), before))


@pytest.mark.parametrize("case", LMS_DIRECTIONS)
def test_twin_lms_directions(case):
    assert twin_lms_moves(*case[:7], **READY_GEAR) == case[7:]


def test_twin_r_waits_for_g_gear():
    # At a change of u of 3/32 R holds while g's shift lies above 5, where
    # the same update moves it at g's ready gear. Where u crawls (no change
    # here) R moves at any shift.
    for g_shift, moved in ((9, 0), (6, 0), (5, 64), (2, 64)):
        assert twin_lms_moves(1, 0x4000, 0x5800, 1, 1, 1, 0, g_shift=g_shift) == (0, 0, moved)
    for g_shift in (9, 6, 5, 2):
        assert twin_lms_moves(1, 0x4000, 0x4000, 1, 1, 1, 0, g_shift=g_shift) == (0, 0, 64)


# The LMS runs in ACQUIRE, TRACK and CALIBRATE, from the filter's last gear
# with the count window good, or once locked, and only with calibrate set, a
# fractional word and injection on
@pytest.mark.parametrize("state, moves", [
    ({}, True),
    ({"state": controller.S_TRACK}, True),
    ({"state": controller.S_ACQUIRE, "locked": 0, "gear": 3, "count_good": 1}, True),
    ({"state": controller.S_ACQUIRE, "locked": 0, "gear": 2, "count_good": 1}, False),
    ({"state": controller.S_ACQUIRE, "locked": 0, "gear": 3, "count_good": 0}, False),
    ({"state": controller.S_SEARCH}, False),
    ({"inj_en": 0}, False),
    ({"calibrate": 0}, False),
    ({"fcw": 0xb0000}, False),
])
def test_twin_lms_runs(state, moves):
    moved = twin_lms_moves(1, 0x0800, 0x9000, 0, 1, 0, 0, **state)
    assert moved == ((-2048, -64, 0) if moves else (0, 0, 0))


def shifts(twin):
    return twin.g_shift, twin.o_shift, twin.r_shift


def g_update(twin, up):
    """One update with u stepping between 0x4000 and 0xc000, one dead zone,
    and the sign that moves g up or down."""
    if twin.u_last == 0xc000:
        lms_update(twin, int(up), 0x4000, 0, 0)
    else:
        lms_update(twin, int(not up), 0xc000, 0, 0)


def test_twin_lms_gear():
    # Each reversal of g's moves drops the shifts of g and o by one down to
    # g's shift 5, and starts g's block again
    twin = lms_twin(u_last=0xc000)
    for up in (True, True, True):
        g_update(twin, up)
    assert shifts(twin) == (9, 4, 6) and (twin.g_moves, twin.g_net) == (3, 3)
    g_update(twin, False)
    assert shifts(twin) == (8, 3, 6) and (twin.g_moves, twin.g_net) == (0, 0)
    for k in range(4):
        g_update(twin, k % 2)
    assert shifts(twin) == (5, 0, 6)
    g_update(twin, False)
    assert shifts(twin) == (5, 0, 6) and (twin.g_moves, twin.g_net) == (1, -1)

    # Below that, a block of 16 moves up and down halves them, 16 that move
    # one way double them. A net of a quarter of the moves holds them.
    for k in range(15):
        g_update(twin, k % 2 == 0)
    assert shifts(twin) == (4, 0, 6) and twin.g_moves == 0
    for k in range(16):
        g_update(twin, True)
    assert shifts(twin) == (5, 1, 6)
    for net, after in ((4, (5, 1, 6)), (2, (4, 0, 6))):
        for k in range(16):
            g_update(twin, k >= (16 - net) // 2)
        assert shifts(twin) == after, net

    # skipped decisions leave the block as it was
    moves = twin.g_moves
    twin.sign_skipped = 1
    g_update(twin, False)
    assert twin.g_moves == moves
    twin.sign_skipped = 0

    # the shifts stop at 0, and WAIT or an FCW write starts them again
    for k in range(16 * 5):
        g_update(twin, k % 2)
    assert shifts(twin) == (0, 0, 6)
    u = twin.u_last
    lms_update(twin, 1, u, 0, 0, write=(controller.FCW_HIGH, 0xb))
    assert shifts(twin) == (9, 4, 6)
    assert (twin.g_net, twin.g_moves, twin.r_net, twin.r_moves) == (0,) * 4
    assert (twin.g_last_down, twin.g_last_valid) == (0, 0)
    twin.g_shift, twin.g_moves, twin.g_last_valid = 3, 10, 1
    twin.state = controller.S_WAIT
    lms_update(twin, 1, u, 0, 0)
    assert shifts(twin) == (9, 4, 6) and (twin.g_moves, twin.g_last_valid) == (0, 0)


def test_twin_g_dead_zone():
    # A change of u below 0x8000 moves g in neither direction and leaves the
    # gear's counts alone. 0x8000 either way moves it.
    for u_last, u, moved in ((0x0000, 0x7fff, 0), (0xffff, 0x8000, 0), (0x8000, 0x0001, 0),
                             (0x0000, 0x8000, -2048), (0x8000, 0x0000, 2048),
                             (0xf800, 0x0400, 2048)):
        twin = lms_twin(u_last=u_last)
        lms_update(twin, 1, u, 0, 0)
        assert twin.g_level - (496 << 6) == moved, (u_last, u)
        assert (twin.g_moves, twin.g_net) == ((1, -1 if moved < 0 else 1) if moved else (0, 0))


def test_twin_r_gear():
    # R's own moves set its gear: b flipping with the sign moving R up and
    # down halves it after 16 moves, R moving one way holds it, and g's
    # shift stays put while u does not move. A change of u of R's zone or
    # more leaves R and its block alone.
    twin = lms_twin(u_last=0x8000, **READY_GEAR)
    borrowed = 0
    for k in range(16):
        borrowed ^= 1
        lms_update(twin, borrowed if k % 4 < 2 else borrowed ^ 1, 0x8000, 0, borrowed)
    assert shifts(twin) == (5, 0, 5) and twin.r_moves == 0
    for k in range(16):
        borrowed ^= 1
        lms_update(twin, borrowed ^ 1, 0x8000, 0, borrowed)
    assert shifts(twin) == (5, 0, 5)
    level = twin.r_level
    lms_update(twin, borrowed, 0x4000, 0, borrowed ^ 1)
    assert (twin.r_level, twin.r_moves) == (level, 0)


def test_twin_gear_leaves_out_rail_moves():
    # g pinned at 1023 by a steady push up, with one move down in eight:
    # the moves held at the rail don't count, so the gear halves, where
    # counting them would have held it
    twin = lms_twin(g_level=1023 << 6 | 63, g_shift=2, o_shift=2, u_last=0xc000)
    for k in range(64):
        g_update(twin, k % 8 != 0)
    assert shifts(twin)[:2] == (1, 1)
    assert twin.g_level >> 6 == 1023


def test_twin_r_limits_and_write():
    twin = lms_twin(r_level=127 << 8, **READY_GEAR)
    for borrowed in (1, 0, 1, 0, 1):
        lms_update(twin, int(not borrowed), 0, 0, borrowed)
    assert twin.r_level == 127 << 8 | 255
    lms_update(twin, 0, 0, 0, 0, write=(controller.DTC, 20 << 8 | 64))
    assert twin.r_level == 20 << 8 and twin.d0 == 64
    lms_update(twin, 1, 0, 0, 1)
    assert twin.r_level == 64 << 8
    # a DTC write clears cal_fail as a GAIN write does
    twin.cal_fail = 1
    lms_update(twin, 1, 0, 0, 0, write=(controller.DTC, 90 << 8))
    assert twin.cal_fail == 0 and twin.r_level == 90 << 8


def run_lms_bench(tmp_path, cases, count):
    vvp = tmp_path / "tb_lms_calibration.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_lms_calibration", "-o",
                            str(vvp), str(ROOT / "rtl" / "lms_calibration.sv"), str(LMS_BENCH)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return subprocess.run([tool("vvp"), "-n", str(vvp), f"+cases={cases}", f"+count={count}"],
                          capture_output=True, text=True, timeout=120)


def test_rtl_lms_directions_and_rail(tmp_path):
    cases = tmp_path / "lms_directions.txt"
    cases.write_text("".join(f"{sign} {u_last:x} {u:x} {s_last} {s} {a_last} {a}\n"
                             for sign, u_last, u, s_last, s, a_last, a, *_ in LMS_DIRECTIONS))
    result = run_lms_bench(tmp_path, cases, len(LMS_DIRECTIONS))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    moves = [tuple(int(value) for value in line.split()[2:])
             for line in log.splitlines() if line.startswith("move ")]
    assert moves == [case[7:] for case in LMS_DIRECTIONS], log
    match = re.search(r"(\d+) checks, (\d+) errors", log)
    assert match and int(match.group(1)) > 0 and int(match.group(2)) == 0, log


def test_rtl_lms_bench_fails_on_bad_cases(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("1 800 3000 0 1 0\n")
    assert run_lms_bench(tmp_path, short, 1).returncode != 0
    assert run_lms_bench(tmp_path, tmp_path / "none.txt", 1).returncode != 0


def ideal_lock(sign_window, count_window, stuck=(), missing=(), first=1):
    """Update of the lock counted from the first update with injection on.

    The plant is ideal in integer mode: the sign alternates and divq gives
    one edge for every two injections, from the update first on, except that
    the sign stays high over the updates in stuck and divq misses its edge at
    the updates in missing.
    """
    twin = Controller({controller.CONTROL: 0b011, controller.PRESET: 11 << 9 | 150,
                       controller.LOCK: 4 << 8 | sign_window,
                       controller.LOCK_COUNT: count_window,
                       controller.FCW_LOW: 0, controller.FCW_HIGH: 11})
    tdc_q, divq, update = 0, 0, None
    for _ in range(400):
        out = twin.step(tdc_q, divq)
        if out.inj_en:
            update = 1 if update is None else update + 1
            tdc_q = 1 if update in stuck else update % 2
            divq ^= int(update >= first and (update - first) % 2 == 0
                        and update not in missing)
        if out.locked:
            return update
    return None


# The windows start at update 5, after the hold-off, and the lock waits for
# the end of the longer one
@pytest.mark.parametrize("sign_window, count_window, lock", [
    (32, 32, 36), (16, 48, 52), (48, 16, 52), (24, 40, 44), (40, 24, 44), (16, 8, 20)])
def test_twin_lock_at_longer_window(sign_window, count_window, lock):
    assert ideal_lock(sign_window, count_window) == lock


# divq toggles first in the period of the resetting injection, or with the
# first or the second terminal count after it
@pytest.mark.parametrize("first", [1, 2, 3])
def test_twin_lock_from_either_divq_phase(first):
    assert ideal_lock(16, 8, first=first) == 20


def test_twin_lock_keeps_last_verdicts():
    # The sign window that ends with the first count window (update 52)
    # fails, so the lock comes with the next sign window on the count verdict
    # of 52
    assert ideal_lock(16, 48, stuck=range(36, 51)) == 68
    # A missing divq edge is a terminal count out of its place, which turns
    # injection off for two updates: the windows start again after the
    # restart and its hold-off
    assert ideal_lock(16, 8, missing={13}) == 37


def test_twin_lock_count_register():
    twin = Controller()
    twin.step(0, 0)
    twin.step(0, 0)
    twin.write(controller.LOCK_COUNT, 0xab30)
    twin.step(0, 0)
    twin.select(controller.LOCK_COUNT)
    twin.step(0, 0)
    assert twin.step(0, 0).rdata == 0xab30
    assert (twin.count_window, twin.skip_period) == (0x30, 0xab)
    twin.select(controller.LOCK)
    twin.step(0, 0)
    assert twin.step(0, 0).rdata == 8 << 8 | 32


def test_mismatches_both_orders():
    base = replay([(0, 0, 0, 0, 0)] * 4)
    for low, high in ((200, 201), (201, 200)):
        expected = [Outputs(**{**base[-1].__dict__, "dac": low})]
        actual = [Outputs(**{**base[-1].__dict__, "dac": high})]
        assert mismatches(expected, actual) == [(0, "dac", low, high)]
    assert mismatches(base, base) == []
    with pytest.raises(ValueError):
        mismatches(base, base[:-1])


# ------------------------------------------------------------------------------
# RTL against the twin
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(CASE_BUILDERS))
def test_case_file_current(name):
    path = case_path(name)
    assert path.exists(), f"{path} is missing: run python3 tests/test_controller.py"
    assert path.read_text() == case_text(name), \
        f"{path} differs from its plant: run python3 tests/test_controller.py"


@pytest.mark.parametrize("name", sorted(CASE_BUILDERS))
def test_rtl_matches_twin(tmp_path, name):
    rows = read_stimulus(case_path(name))
    result = run_rtl(tmp_path, case_path(name))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    found = mismatches(replay(rows), rtl_outputs(result.stdout))
    assert not found, found[:10]


def test_cases_cover_the_sequence():
    seen = {}
    for name in CASE_BUILDERS:
        outputs = replay(read_stimulus(case_path(name)))
        seen[name] = {out.state for out in outputs}
        assert any(out.locked for out in outputs), name
    assert seen["search"] >= {"wait", "search", "acquire", "track", "calibrate"}
    assert "search" in seen["presets"]

    # a pinned integrator at the low end and at the high end moves the band
    # one way and then the other
    outputs = replay(read_stimulus(case_path("presets")))
    bands = [out.band for before, out in zip(outputs, outputs[1:])
             if out.state == "acquire" and before.state == "search"]
    steps = {after - before for before, after in zip(bands, bands[1:])}
    assert 1 in steps and -1 in steps, bands

    # a failed calibration holds its coefficients
    outputs = replay(read_stimulus(case_path("cal_fail")))
    failed = [out for out in outputs if out.cal_fail]
    assert failed and len({(out.g, out.o) for out in failed}) == 1
    assert failed[0].o == 127 and failed[-1].state == "track"

    # a DTC write clears cal_fail and loads R, which reads back at once
    rows = read_stimulus(case_path("cal_fail"))
    write = next(k for k, row in enumerate(rows) if row[2] and row[3] == controller.DTC)
    assert outputs[write - 1].cal_fail and not any(out.cal_fail for out in outputs[write:])
    reads = [outputs[k].rdata for k in range(write + 1, len(rows))
             if rows[k][3] == controller.DTC and not rows[k][2]]
    assert reads and reads[0] == 90 << 8 | 64

    # the carried word goes from calibration to acquisition without a wait,
    # and calibrates again
    outputs = replay(read_stimulus(case_path("carry_calibrated")))
    turns = [(before.state, after.state) for before, after in zip(outputs, outputs[1:])
             if before.state != after.state]
    assert ("calibrate", "acquire") in turns and "wait" not in {after for _, after in turns[1:]}
    assert turns[-1][1] == "calibrate"

    # the carry case locks at every word and searches after the last
    outputs = replay(read_stimulus(case_path("carry")))
    assert seen_states(outputs) >= {"acquire", "track", "search"}

    # windows of 16 and 48, then of 40 and 24: each lock comes three updates
    # of hold-off and the longer window after injection starts
    outputs = replay(read_stimulus(case_path("windows")))
    starts = [update for update in range(1, len(outputs))
              if outputs[update].inj_en and not outputs[update - 1].inj_en]
    locks = [update for update in range(1, len(outputs))
             if outputs[update].locked and not outputs[update - 1].locked]
    assert [lock - start for start, lock in zip(starts, locks)] == [3 + 48, 3 + 40]


def test_twin_trim_nulls_the_jump():
    outputs = replay(read_stimulus(case_path("trim")))
    # skips come every 8th update at first and only while locked
    skipped = [update for update, out in enumerate(outputs) if not out.skip_n]
    assert all(outputs[update].locked and outputs[update].inj_en for update in skipped)
    gaps = {after - before for before, after in zip(skipped, skipped[1:]) if after < 2400}
    assert min(gaps) == 8 and 8 in gaps, sorted(gaps)[:5]
    # the plant's null lies at trim 24, in fractional and in integer mode
    for last in (2600, len(outputs)):
        trims = [out.trim for out in outputs[last - 300:last]]
        assert max(abs(trim - 24) for trim in trims) <= 1, set(trims)
    assert not any(out.cal_fail for out in outputs)
    assert all(out.locked for out in outputs[200:2600])
    # a new word starts again from the preset
    start = next(update for update in range(2600, len(outputs))
                 if outputs[update].inj_en and not outputs[update - 1].inj_en)
    assert outputs[start].trim == 40


def test_twin_trim_rail_raises_cal_fail():
    outputs = replay(read_stimulus(case_path("trim_rail_locked")))
    railed = next(update for update, out in enumerate(outputs) if out.locked and out.trim == 0)
    failed = next(update for update, out in enumerate(outputs) if out.cal_fail)
    assert failed - railed >= 4096
    assert all(out.trim == 0 and out.cal_fail for out in outputs[failed:])
    assert all(out.locked for out in outputs[railed:])
    assert all(out.skip_n for out in outputs[:railed] if not out.locked)


def test_twin_walk_to_rail_locks_and_fails():
    # 4 readings at the rail while the first stage holds raise locked and
    # cal_fail at the same update
    outputs = replay(read_stimulus(case_path("trim_rail")))
    lock = next(update for update, out in enumerate(outputs) if out.locked)
    failed = next(update for update, out in enumerate(outputs) if out.cal_fail)
    assert lock == failed
    railed = next(update for update, out in enumerate(outputs) if out.trim == 0)
    skips = [update for update in range(railed, lock) if not outputs[update].skip_n]
    assert len(skips) >= 4
    assert all(out.locked and out.cal_fail and out.trim == 0 for out in outputs[lock:])
    # the walk takes a whole code a reading from the preset 10
    trims = [out.trim for out in outputs[:railed + 1] if out.inj_en]
    assert trims[0] == 10 and all(before - after in (0, 1) for before, after in zip(trims, trims[1:]))


def walk_segments(outputs):
    """(first update with injection on, update at which locked rises) for each start."""
    segments = []
    for update in range(1, len(outputs)):
        if outputs[update].inj_en and not outputs[update - 1].inj_en:
            segments.append([update, None])
        elif outputs[update].locked and not outputs[update - 1].locked and segments:
            segments[-1][1] = update
    return segments


def test_twin_walk_reaches_the_null_before_lock():
    outputs = replay(read_stimulus(case_path("walk")))
    segments = walk_segments(outputs)
    assert len(segments) == 3 and all(lock is not None for _, lock in segments), segments

    # The first walk takes the trim from 40 towards its null at 24 before
    # lock, skipping every 4th update, with no lock before it ends
    start, lock = segments[0]
    assert outputs[start].trim == 40
    skipped = [update for update in range(start, lock) if not outputs[update].skip_n]
    assert {after - before for before, after in zip(skipped, skipped[1:])} == {4}
    assert len(skipped) >= 16

    # locked needs the code steady over the 64 updates before it
    codes = [out.dac for out in outputs[lock - 64:lock]]
    assert max(codes) - min(codes) <= 4

    # After the loss of lock the walk starts from the trim it had reached
    start, lock = segments[1]
    assert abs(outputs[start].trim - 24) <= 2 and abs(outputs[lock].trim - 24) <= 2

    # The drift fails a sign window while the trim walks down from 63, so the
    # skips stop until the first stage holds again, and the walk goes on
    start, lock = segments[2]
    assert outputs[start].trim == 63 and abs(outputs[lock].trim - 24) <= 2
    skipped = [update for update in range(start, lock) if not outputs[update].skip_n]
    gaps = [after - before for before, after in zip(skipped, skipped[1:])]
    assert max(gaps) > 20 and gaps.count(4) >= len(gaps) - 1
    assert not any(out.cal_fail for out in outputs)


# The readings of the walk carry the DTC's error while the LMS moves R, g
# and o in its first gears. With g moved only at the modulator's wraps and R
# kept fractional in the split, the first walk ends at trim 25.
def test_twin_first_walk_ends_at_the_null():
    # within 2 codes of the null at 24 when locked rises (the plant's noise
    # is 0.6 trim codes)
    outputs = replay(read_stimulus(case_path("walk")))
    start, lock = walk_segments(outputs)[0]
    assert abs(outputs[lock].trim - 24) <= 2, outputs[lock].trim


def test_twin_walk_holds_the_time_out():
    # A first stage that holds while the readings never change sign keeps
    # the walk going past the acquisition time-out without a band search
    twin = Controller({controller.CONTROL: 0b011, controller.PRESET: 11 << 9 | 150,
                       controller.LOCK: 4 << 8 | 16, controller.LOCK_COUNT: 4 << 8 | 16,
                       controller.TIMEOUT: 100, controller.TRIM: 32 << 8 | 0,
                       controller.FCW_LOW: 0, controller.FCW_HIGH: 11})
    tdc_q, divq, injections, outputs = 0, 0, 0, []
    for _ in range(400):
        out = twin.step(tdc_q, divq)
        outputs.append(out)
        if out.inj_en:
            injections += 1
            divq ^= injections % 2
            reading = len(outputs) >= 2 and not outputs[-2].skip_n
            tdc_q = 0 if reading else injections % 2
    walking = [update for update, out in enumerate(outputs) if not out.skip_n]
    assert walking and walking[-1] > 300
    assert not any(out.locked for out in outputs)
    assert {out.state for out in outputs[walking[0]:]} == {"acquire"}


def steady_run(walked_updates, drift_updates=0, length=600):
    """Twin with alternating readings after skips; the ordinary signs walk the
    code up 2 LSB every 4 updates for drift_updates updates of injection, and
    alternate after that. Returns the outputs and the update at which the
    walk ended."""
    twin = Controller({controller.CONTROL: 0b011, controller.PRESET: 11 << 9 | 150,
                       controller.LOCK: 4 << 8 | 16, controller.LOCK_COUNT: 4 << 8 | 16,
                       controller.TRIM: 20 << 8 | 0,
                       controller.FCW_LOW: 0, controller.FCW_HIGH: 11})
    tdc_q, divq, injections, readings, ordinary = 0, 0, 0, 0, 0
    outputs, walked = [], None
    for update in range(length):
        out = twin.step(tdc_q, divq)
        outputs.append(out)
        if walked is None and twin.walked:
            walked = update
        if out.inj_en:
            injections += 1
            divq ^= injections % 2
            if len(outputs) >= 2 and not outputs[-2].skip_n:
                readings += 1
                tdc_q = readings % 2
            else:
                ordinary += 1
                tdc_q = int(ordinary % 4 == 0) if injections <= drift_updates else ordinary % 2
    return outputs, walked


def test_twin_lock_waits_for_a_steady_code():
    # With the code steady soon after injection, locked rises once four
    # blocks of 16 updates have passed, after the walk has ended
    outputs, walked = steady_run(0)
    start = next(update for update, out in enumerate(outputs) if out.inj_en)
    lock = next(update for update, out in enumerate(outputs) if out.locked)
    assert walked is not None and walked < lock and 64 < lock - start <= 100
    # A code that walks 2 LSB every 4 updates keeps locked low although the
    # windows hold and the readings alternate; once it stops, locked rises
    # after 64 to 80 updates of a steady code
    outputs, walked = steady_run(0, drift_updates=300)
    start = next(update for update, out in enumerate(outputs) if out.inj_en)
    lock = next(update for update, out in enumerate(outputs) if out.locked)
    assert walked is not None and walked < start + 300 < lock
    codes = [out.dac for out in outputs[start + 250:start + 300]]
    assert max(codes) - min(codes) > 4
    assert 64 <= lock - (start + 300) <= 84
    codes = [out.dac for out in outputs[lock - 64:lock]]
    assert max(codes) - min(codes) <= 4


def test_twin_skip_reading_left_out():
    # Every decision after a skip is set, every other one alternates: the
    # reading moves only the trim, so the code dithers, lock holds and the
    # trim climbs a quarter code a skip. The second stage is off, since its
    # readings would never change sign.
    twin = Controller({controller.CONTROL: 0b011, controller.PRESET: 11 << 9 | 150,
                       controller.LOCK: 4 << 8 | 16, controller.LOCK_COUNT: 4 << 8 | 16,
                       controller.STEP: 0x44, controller.TRIM: 20 << 8 | 32,
                       controller.FCW_LOW: 0, controller.FCW_HIGH: 11})
    tdc_q, divq, injections, ordinary, outputs, skipped_last = 0, 0, 0, 0, [], []
    for _ in range(400):
        out = twin.step(tdc_q, divq)
        outputs.append(out)
        skipped_last.append(not out.skip_n)
        if out.inj_en:
            injections += 1
            divq ^= injections % 2
            reading = len(skipped_last) >= 2 and skipped_last[-2]
            ordinary += not reading
            tdc_q = 1 if reading else ordinary % 2
    lock = next(update for update, out in enumerate(outputs) if out.locked)
    assert all(out.locked for out in outputs[lock:])
    skips = sum(1 for out in outputs[lock:] if not out.skip_n)
    assert skips >= 80
    # a quarter code a skip from 20.5, and each whole code feeds the level 1 LSB down
    assert outputs[-1].trim in (int(20.5 + skips / 4), int(20.5 + (skips - 1) / 4))
    codes = outputs[-1].trim - outputs[lock].trim
    assert abs(outputs[lock].dac - outputs[-1].dac - codes) <= 1


def seen_states(outputs):
    return {out.state for out in outputs}


def test_garbled_stimulus_fails(tmp_path):
    lines = case_path("search").read_text().splitlines()

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:100] + ["1 0 zero 0 0000"] + lines[101:]) + "\n")
    with pytest.raises(ValueError):
        read_stimulus(garbled)
    assert run_rtl(tmp_path, garbled).returncode != 0

    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:500]) + "\n")
    with pytest.raises(ValueError):
        read_stimulus(short)
    assert run_rtl(tmp_path, short).returncode != 0

    wide = tmp_path / "wide.txt"
    wide.write_text("\n".join(lines[:100] + ["2 0 0 0 0000"] + lines[101:]) + "\n")
    with pytest.raises(ValueError):
        read_stimulus(wide)
    assert run_rtl(tmp_path, wide).returncode != 0

    assert run_rtl(tmp_path, tmp_path / "none.txt").returncode != 0


if __name__ == "__main__":
    write_cases()
    sys.exit(0)

# ==============================================================================
# test_rtl.py   Icarus benches and synthesis of the loop logic
# ==============================================================================
import csv
import math
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "tests" / "rtl"
RTL = [ROOT / "rtl" / name for name in (
    "requantizer.sv", "tracking_filter.sv", "lock_detector.sv", "offset_compensation.sv",
    "squedge_core.sv")]
COSIM = ROOT / "rtl" / "cosim" / "squedge_cosim.sv"
SMOKE_DECK = ROOT / "benches" / "dev" / "cosim_smoke.sp"

sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402
import logic  # noqa: E402

CYCLES = 200
RERUN = 16          # rows checked again after a clear of CLEAR_UPDATES
CLEAR_UPDATES = 2
R_ZONE = 0x4000     # change of u within which the dither borrows

ACQUIRE_CASES = CASES / "rtl_acquire.csv"

# FCW, g, o, d0, R in fine steps (a multiple of 1/256). 11p25 rounds fine
# codes of exactly one half, 10p05 sets R's last fractional bit, 11p75 rounds
# one of 127.5 (the word 639) to 128 and holds it at 127, and the last two
# reach the clamps at 0 and at 16 R - 1.
REQUANTIZER_CASES = {
    "11p25": (Fraction(45, 4), 450, -12, 64, Fraction(441, 4)),
    "11p75": (Fraction(47, 4), 1023, -20, 148, Fraction(1023, 8)),
    "10p5": (Fraction(21, 2), 500, 37, 40, Fraction(511, 4)),
    "11p0": (Fraction(11), 300, 0, 64, Fraction(96)),
    "10p05": (Fraction(201, 20), 600, -100, 20, Fraction(25733, 256)),
    "12p4": (Fraction(62, 5), 1023, 127, 255, Fraction(64)),
}


# ------------------------------------------------------------------------------
# Reference sequence
# ------------------------------------------------------------------------------
def fcw_word(fcw):
    return round(fcw * 2**16)


def dither_bits(count, first=0):
    """Bit 0 of the x^15 + x^14 + 1 LFSR from reset value 1, at updates first
    to first + count - 1 after reset."""
    state, bits = 1, []
    for update in range(first + count):
        if update >= first:
            bits.append(state & 1)
        state = (state << 1 | (state >> 14 ^ state >> 13) & 1) & 0x7fff
    return bits


def r_level(r):
    """R's 15-bit level, 8 fractional bits, of R in fine steps."""
    level = Fraction(r) * 256
    assert level.denominator == 1 and 0 <= level < 2**15, r
    return int(level)


def rounded(value):
    return math.floor(value + Fraction(1, 2))


def requantizer_reference(word, g, o, d0, r, cycles, first=0):
    """Rows of H[k], s[k], u[k] (16 fractional bits), M[k+1], coarse, fine
    and borrowed, edge 0 falling on update first after reset. R is in fine
    steps, a multiple of 1/256. The dither borrows only where u moved by
    less than R_ZONE from the word before, taken as 0 before edge 0."""
    r = Fraction(r)
    r_level(r)
    x = Fraction(2 * word, 2**16)
    h = [math.ceil(k * x) for k in range(cycles + 1)]
    rows = []
    u_last = 0
    for k, bit in zip(range(cycles), dither_bits(cycles, first)):
        u = h[k] - k * x
        s = h[k] % 2
        s_next = h[k + 1] % 2
        twice_ratio = h[k + 1] - h[k] + s - s_next
        assert twice_ratio % 2 == 0
        assert (u * 2**16).denominator == 1
        d = math.floor(g * u) + o * s + d0
        d = 0 if r < 1 else min(max(d, 0), math.floor(16 * r) - 1)
        coarse = math.floor(d / r) if r >= 1 else 0
        fine = min(rounded(d - coarse * r), 127)
        small = abs(int(u * 2**16) - u_last) < R_ZONE
        borrowed = int(bit and coarse >= 1 and rounded(d - (coarse - 1) * r) <= 127 and small)
        if borrowed:
            coarse, fine = coarse - 1, rounded(d - (coarse - 1) * r)
        rows.append((h[k], s, int(u * 2**16), twice_ratio // 2, coarse, fine, borrowed))
        u_last = int(u * 2**16)
    return rows


def case_path(name):
    return CASES / f"rtl_requantizer_{name}.hex"


def case_text(name):
    fcw, g, o, d0, r = REQUANTIZER_CASES[name]
    word = fcw_word(fcw)
    lines = [
        f"// FCW = {float(fcw)}, R = {float(r)}: FCW g o d0 R-level cycles rerun, "
        "then H s u M[k+1] coarse fine borrowed",
        f"{word:05x} {g:03x} {o & 0xff:02x} {d0:02x} {r_level(r):04x} {CYCLES:x} {RERUN:x}",
    ]
    rows = requantizer_reference(word, g, o, d0, r, CYCLES)
    rows += requantizer_reference(word, g, o, d0, r, RERUN, first=CYCLES + CLEAR_UPDATES)
    for row in rows:
        lines.append("{:x} {:x} {:04x} {:x} {:x} {:x} {:x}".format(*row))
    return "\n".join(lines) + "\n"


def write_cases():
    for name in REQUANTIZER_CASES:
        case_path(name).write_text(case_text(name))


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check can't run")
    return path


def compile_bench(tmp_path, top, sources):
    output = tmp_path / f"{top}.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(output)]
        + [str(source) for source in sources],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def run_bench(vvp, *plusargs):
    result = subprocess.run(
        [tool("vvp"), "-n", str(vvp)] + list(plusargs),
        capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    match = re.search(r"(\d+) checks, (\d+) errors", log)
    assert result.returncode == 0, log
    assert match, log
    assert int(match.group(1)) > 0 and int(match.group(2)) == 0, log
    return log


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------
def test_reference_known_values():
    # FCW = 11.25: X = 22.5, so H = 0, 23, 45, 68, 90 and u = 0, 1/2, 0, 1/2
    rows = requantizer_reference(fcw_word(Fraction(45, 4)), 400, -10, 50, 100, 4)
    assert [row[0] for row in rows] == [0, 23, 45, 68]
    assert [row[1] for row in rows] == [0, 1, 1, 0]
    assert [row[2] for row in rows] == [0, 32768, 0, 32768]
    assert [row[3] for row in rows] == [11, 11, 12, 11]
    # d = 50, 240, 40, 250 fine steps with R = 100; the dither bit is set at
    # edge 0 alone, where the coarse step is 0
    assert [(row[4], row[5]) for row in rows] == [(0, 50), (2, 40), (0, 40), (2, 50)]
    assert [row[6] for row in rows] == [0, 0, 0, 0]


def test_dither_sequence():
    # maximal length: 2^15 - 1 updates, 2^14 of them with the bit set
    bits = dither_bits(2 * 32767 + 20)
    assert bits[:16] == [1] + [0] * 13 + [1, 1]
    assert bits[32767:] == bits[:32767 + 20]
    assert all(bits[:period] != bits[period:2 * period] for period in (1, 3, 15, 127, 16383))
    assert sum(bits[:32767]) == 16384
    assert dither_bits(3, first=15) == bits[15:18]


def test_reference_redundant_split():
    # FCW 11 with d0 = 220 keeps u at 0 and the word at 220. The bit is set
    # at edges 0, 14 and 15: with R = 64 the word is split 3 and 28 and
    # dithered 2 and 92, and with R = 120 it is split 1 and 100, which the
    # fine line can't take 120 further.
    for r, split in ((64, (2, 92, 1)), (120, (1, 100, 0))):
        rows = requantizer_reference(fcw_word(Fraction(11)), 400, 0, 220, r, 16)
        assert rows[14][4:] == rows[15][4:] == split
    rows = requantizer_reference(fcw_word(Fraction(11)), 400, 0, 220, 64, 16)
    assert rows[1][4:] == (3, 28, 0)
    # FCW 11.25 with d0 = 20 has the word 220 at edge 15 (u = 1/2, s = 0),
    # but u moved by a half from edge 14, so the split stays 3 and 28
    rows = requantizer_reference(fcw_word(Fraction(45, 4)), 400, 0, 20, 64, 16)
    assert rows[14][1:3] == (1, 0) and rows[14][4:] == (0, 20, 0)
    assert rows[15][1:3] == (0, 32768)
    assert rows[15][4:] == (3, 28, 0)


def test_reference_integer_mode():
    rows = requantizer_reference(fcw_word(Fraction(11)), 300, 20, 64, 96, 50)
    assert all(row[1] == 0 and row[2] == 0 and row[3] == 11 for row in rows)
    assert all((row[4], row[5]) == (0, 64) for row in rows)


def test_reference_fractional_r():
    # FCW 11 with d0 = 220 gives the word 220 at edge 15, where the dither
    # bit is set. R = 100.25 splits it into 2 and 19.5, and the dither takes
    # 1 and 119.75, rounded to 120. R = 73.5 splits it into 2 and 73, which
    # the dither keeps because 146.5 lies beyond the fine line. R below one
    # fine step holds the word at 0.
    for r, split in ((Fraction(401, 4), (1, 120, 1)), (Fraction(147, 2), (2, 73, 0)),
                     (Fraction(1, 2), (0, 0, 0))):
        rows = requantizer_reference(fcw_word(Fraction(11)), 400, 0, 220, r, 16)
        assert rows[15][4:] == split, r
    # without the dither bit (edge 15 one update later) it stays 2 and 20
    rows = requantizer_reference(fcw_word(Fraction(11)), 400, 0, 220, Fraction(401, 4), 16,
                                 first=1)
    assert rows[15][4:] == (2, 20, 0)
    # R = 127.75 splits 383 into 2 and 127.5, which rounds to 128 and is held
    # at 127
    rows = requantizer_reference(fcw_word(Fraction(11)), 300, 0, 383, Fraction(511, 4), 4)
    assert all(row[4:] == (2, 127, 0) for row in rows)
    with pytest.raises(AssertionError):
        requantizer_reference(fcw_word(Fraction(11)), 300, 0, 64, Fraction(1, 3), 4)


@pytest.mark.parametrize("name", sorted(REQUANTIZER_CASES))
def test_case_file_current(name):
    path = case_path(name)
    assert path.exists(), f"{path} is missing: run python3 tests/test_rtl.py"
    assert path.read_text() == case_text(name), \
        f"{path} differs from the reference: run python3 tests/test_rtl.py"


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(REQUANTIZER_CASES))
def test_requantizer(tmp_path, name):
    vvp = compile_bench(tmp_path, "tb_requantizer",
                        RTL + [BENCHES / "tb_requantizer.sv"])
    run_bench(vvp, f"+case={case_path(name)}")


def test_requantizer_garbled_case(tmp_path):
    vvp = compile_bench(tmp_path, "tb_requantizer",
                        RTL + [BENCHES / "tb_requantizer.sv"])
    missing = subprocess.run([tool("vvp"), "-n", str(vvp), f"+case={tmp_path / 'none.hex'}"],
                             capture_output=True, text=True)
    assert missing.returncode != 0

    truncated = tmp_path / "truncated.hex"
    truncated.write_text("\n".join(case_text("11p25").splitlines()[:50]) + "\n")
    short = subprocess.run([tool("vvp"), "-n", str(vvp), f"+case={truncated}"],
                           capture_output=True, text=True)
    assert short.returncode != 0

    garbled = tmp_path / "garbled.hex"
    lines = case_text("11p25").splitlines()
    lines[30] = "17 one 8000 b 2 58"
    garbled.write_text("\n".join(lines) + "\n")
    bad = subprocess.run([tool("vvp"), "-n", str(vvp), f"+case={garbled}"],
                         capture_output=True, text=True)
    assert bad.returncode != 0

    wrong = tmp_path / "wrong.hex"
    lines = case_text("11p25").splitlines()
    fields = lines[20].split()
    fields[5] = f"{int(fields[5], 16) + 1:x}"
    lines[20] = " ".join(fields)
    wrong.write_text("\n".join(lines) + "\n")
    mismatch = subprocess.run([tool("vvp"), "-n", str(vvp), f"+case={wrong}"],
                              capture_output=True, text=True)
    assert mismatch.returncode != 0
    assert "1 errors" in mismatch.stdout


def test_tracking_filter(tmp_path):
    vvp = compile_bench(tmp_path, "tb_tracking_filter",
                        RTL + [BENCHES / "tb_tracking_filter.sv"])
    run_bench(vvp)


def test_lock_detector(tmp_path):
    vvp = compile_bench(tmp_path, "tb_lock_detector",
                        RTL + [BENCHES / "tb_lock_detector.sv"])
    run_bench(vvp)


@pytest.mark.parametrize("alt", [0, 1])
@pytest.mark.parametrize("phase", [0, 1])
def test_core(tmp_path, phase, alt):
    vvp = compile_bench(tmp_path, "tb_core", RTL + [BENCHES / "tb_core.sv"])
    run_bench(vvp, f"+divq_phase={phase}", f"+alt={alt}")


# Start sequences shorter than the alt synchroniser
@pytest.mark.parametrize("alt, start", [(0, 1), (0, 2), (1, 2), (1, 3), (1, 5)])
def test_core_short_start(tmp_path, alt, start):
    vvp = compile_bench(tmp_path, "tb_core", RTL + [BENCHES / "tb_core.sv"])
    run_bench(vvp, f"+alt={alt}", f"+start={start}")


# The carried code lies a few LSB off, so the gear restarts at 2 LSB unless
# the cosimulation model says otherwise
@pytest.mark.parametrize("restart", [None, 1, 8])
def test_gear_restart(tmp_path, restart):
    vvp = tmp_path / "tb_gear_restart.vvp"
    override = [] if restart is None else [f"-Ptb_gear_restart.GEAR_RESTART={restart}"]
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "tb_gear_restart", "-o", str(vvp)] + override
        + [str(source) for source in RTL + [BENCHES / "tb_gear_restart.sv"]],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    log = run_bench(vvp)
    assert f"first step {32 * (restart or 2)}," in log, log


def test_cosim_gear_restart_default():
    text = COSIM.read_text()
    assert re.search(r"parameter int GEAR_RESTART\s*=\s*2\b", text)
    assert ".GEAR_RESTART(GEAR_RESTART)" in text


# The loop bench holds the gear through cosim.build, by default off
@pytest.mark.parametrize("gear_hold, expected", [(None, 0), (0, 0), (1, 1)])
def test_cosim_gear_hold(tmp_path, monkeypatch, gear_hold, expected):
    tool("iverilog")
    commands = []
    run = subprocess.run

    def recorded(command, **options):
        commands.append(command)
        return run(command, **options)

    monkeypatch.setattr(cosim.subprocess, "run", recorded)
    keyword = {} if gear_hold is None else {"gear_hold": gear_hold}
    cosim.build(str(tmp_path / "logic"), Fraction(11), 8, 256, 4, 32, 8, 450, 0, 64, 110,
                **keyword)
    monkeypatch.undo()
    overrides = [part for part in commands[0] if part.startswith("-Psquedge_cosim.GEAR_HOLD=")]
    assert overrides == [f"-Psquedge_cosim.GEAR_HOLD={expected}"]

    probe = tmp_path / "probe.sv"
    probe.write_text("module probe;\n    initial #1 $display(\"gear_hold %0d\", "
                     "squedge_cosim.core.gear_hold);\nendmodule\n")
    vvp = tmp_path / "probe.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-s", "squedge_cosim", "-s", "probe",
                            "-o", str(vvp)] + overrides
                           + [str(source) for source in RTL + [COSIM, probe]],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert f"gear_hold {expected}" in ran.stdout, ran.stdout + ran.stderr


# The loop bench sets WINDOW alone, so the count window follows it
@pytest.mark.parametrize("overrides, expected", [
    ([], "32 32"), (["-Psquedge_cosim.WINDOW=16"], "16 16"),
    (["-Psquedge_cosim.WINDOW=16", "-Psquedge_cosim.COUNT_WINDOW=40"], "16 40")])
def test_cosim_count_window(tmp_path, overrides, expected):
    probe = tmp_path / "probe.sv"
    probe.write_text("module probe;\n    initial #1 $display(\"windows %0d %0d\",\n"
                     "        squedge_cosim.core.sign_window, squedge_cosim.core.count_window);\n"
                     "endmodule\n")
    vvp = tmp_path / "probe.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "squedge_cosim", "-s", "probe", "-o", str(vvp)]
        + overrides + [str(source) for source in RTL + [COSIM, probe]],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True,
                         timeout=60)
    assert ran.returncode == 0 and f"windows {expected}" in ran.stdout, ran.stdout + ran.stderr


# The second lock stage runs by default with a skip every fourth update
@pytest.mark.parametrize("overrides, expected", [
    ([], "4 0"), (["-Psquedge_cosim.SKIP_PERIOD=16"], "4 1"),
    (["-Psquedge_cosim.SKIP_PERIOD=16", "-Psquedge_cosim.WALK_PERIOD=0"], "0 0")])
def test_cosim_walk_period(tmp_path, overrides, expected):
    probe = tmp_path / "probe.sv"
    probe.write_text("module probe;\n    initial #1 $display(\"walk %0d %0d\",\n"
                     "        squedge_cosim.core.walk_period, squedge_cosim.core.two_stage);\n"
                     "endmodule\n")
    vvp = tmp_path / "probe.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "squedge_cosim", "-s", "probe", "-o", str(vvp)]
        + overrides + [str(source) for source in RTL + [COSIM, probe]],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True,
                         timeout=60)
    assert ran.returncode == 0 and f"walk {expected}" in ran.stdout, ran.stdout + ran.stderr


def acquire_cases():
    with open(ACQUIRE_CASES, newline="") as handle:
        return {row["name"]: row for row in csv.DictReader(handle)}


def acquire_plusargs(row):
    args = [f"+fcw={fcw_word(Fraction(row['fcw']))}", f"+lock={int(row['lock'])}",
            f"+preset={int(row['preset'])}", f"+switch={int(row['switch'])}",
            f"+seed={int(row['seed'])}"]
    if row["fcw_alt"]:
        args += [f"+fcw_alt={fcw_word(Fraction(row['fcw_alt']))}",
                 f"+lock_alt={int(row['lock_alt'])}", f"+preset_alt={int(row['preset_alt'])}"]
    return args


@pytest.mark.parametrize("name", sorted(acquire_cases()))
def test_acquire(tmp_path, name):
    vvp = compile_bench(tmp_path, "tb_acquire", RTL + [BENCHES / "tb_acquire.sv"])
    run_bench(vvp, *acquire_plusargs(acquire_cases()[name]))


def test_reset(tmp_path):
    vvp = compile_bench(tmp_path, "tb_reset",
                        RTL + [COSIM, BENCHES / "tb_reset.sv"])
    run_bench(vvp)


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
def test_synthesis_without_latches(tmp_path):
    # read_slang turns an incomplete always_comb into a combinational loop
    # rather than a latch cell, so check -assert is the test that catches it
    sources = " ".join(str(source) for source in RTL)
    script = (f"read_slang -D SYNTHESIS {sources}; synth -top squedge_core; "
              "check -assert; select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* "
              "t:$_DLATCHSR_*; stat")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True,
                            text=True, cwd=tmp_path, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]
    assert "Latch inferred" not in log
    assert re.search(r"\$_DFF", log), "no flip-flops left after synthesis"


def test_synthesis_of_controller(tmp_path):
    sources = " ".join(str(source) for source in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang -D SYNTHESIS {sources} --top squedge_logic; synth -top squedge_logic; "
              "check -assert; select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* "
              "t:$_DLATCHSR_*; stat")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True,
                            text=True, cwd=tmp_path, timeout=900)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]
    assert "Build succeeded: 0 errors, 0 warnings" in log
    assert "Latch inferred" not in log
    assert re.search(r"\$_DFF", log), "no flip-flops left after synthesis"


def test_controller_lint_in_icarus(tmp_path):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "squedge_logic", "-o", str(tmp_path / "x.vvp")]
        + [str(source) for source in sorted((ROOT / "rtl").glob("*.sv"))],
        capture_output=True, text=True)
    assert result.returncode == 0 and not (result.stdout + result.stderr).strip(), \
        result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Reset test of the whole controller
# ------------------------------------------------------------------------------
def test_logic_reset_clean(tmp_path):
    tool("iverilog")
    assert logic.reset_test(tmp_path) == 0


def test_logic_reset_counts_unreset_register(tmp_path):
    # rdata reset to unknown stays so through the reset updates
    broken = tmp_path / "registers.sv"
    text = (ROOT / "rtl" / "registers.sv").read_text()
    assert text.count("            rdata <= '0;\n") == 1
    broken.write_text(text.replace("            rdata <= '0;\n", "            rdata <= 'x;\n"))
    sources = [source for source in logic.rtl_sources() if source.name != "registers.sv"]
    assert logic.reset_test(tmp_path / "run", sources + [broken]) == 16


def test_logic_reset_log_parsing():
    total = logic.RESET_UPDATES + logic.RELEASED_UPDATES + 2
    good = f"samples = {total}\nunknown_bits = {'0' * 52}101\n"
    assert logic.parse_reset_log(good) == 2
    for bad in ("", f"samples = {total}\n", f"samples = 3\nunknown_bits = {'0' * 55}\n",
                f"samples = {total}\nunknown_bits = {'0' * 54}\n",
                f"samples = {total}\nunknown_bits = {'0' * 48}\n",
                f"samples = {total}\nunknown_bits = {'0' * 54}x\n"):
        with pytest.raises(ValueError):
            logic.parse_reset_log(bad)


def test_logic_bench_fails_on_a_broken_build(tmp_path, monkeypatch):
    broken = tmp_path / "squedge_logic.sv"
    broken.write_text("module squedge_logic (input logic ref_in\n")
    with pytest.raises(RuntimeError):
        logic.reset_test(tmp_path / "run", [broken])
    monkeypatch.setattr(logic, "rtl_sources", lambda: [broken])
    assert logic.main(["logic.py", str(tmp_path / "main")]) == 1
    monkeypatch.undo()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert "reset_unknowns = 0" in result.stdout


# ------------------------------------------------------------------------------
# Co-simulation
# ------------------------------------------------------------------------------
def test_cosim_parameters(tmp_path):
    vvp = tmp_path / "squedge_cosim.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "squedge_cosim", "-o", str(vvp),
         "-Psquedge_cosim.FCW=812646", "-Psquedge_cosim.O=-12",
         "-Psquedge_cosim.WINDOW=16", "-Psquedge_cosim.CHANGES=4",
         "-Psquedge_cosim.FCW_ALT=720896", "-Psquedge_cosim.DAC_ALT=300",
         "-Psquedge_cosim.RESTART=5", "-Psquedge_cosim.GEAR_RESTART=4",
         "-Psquedge_cosim.GEAR_HOLD=1"]
        + [str(source) for source in RTL + [COSIM]],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_cosim_smoke(tmp_path):
    # The deck names build/rtl/squedge_cosim.vvp relative to where ngspice runs
    build = tmp_path / "build" / "rtl"
    build.mkdir(parents=True)
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "squedge_cosim",
         "-o", str(build / "squedge_cosim.vvp")]
        + [str(source) for source in RTL + [COSIM]],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    result = subprocess.run([tool("ngspice"), "-b", str(SMOKE_DECK)],
                            capture_output=True, text=True, cwd=tmp_path, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}

    # Every output edge follows a falling edge of ref_in by the d_cosim delay
    # and the bridges, which take well under 100 ps. dac0 stays put through
    # the gear's steps of 8, 4 and 2 LSB and then toggles at every update,
    # from update 10 on: 24 edges in the run.
    for name in ("dac_lag_min", "dac_lag_max", "inj_en_lag", "swap_lag"):
        assert name in figures, log[-4000:]
        assert 0.0 < figures[name] < 100e-12, (name, figures[name])
    assert figures["dac_edges"] >= 20

    # rst_n rises at 100 ns and the synchroniser releases the logic at the
    # falling edge of 137.5 ns, so update 0 falls at 162.5 ns. inj_en rises
    # at update 3, and the requantizer, held cleared until then, takes edge 0
    # there: at FCW 11.25 s[1] = 1 shows at update 4 and M[3] = 12 (mc0 high
    # again after the reset value 7) at update 5. The first DAC step, at
    # update 4, takes 256 down to 248.
    def update_time(update):
        return 162.52e-9 + 25e-9 * update

    for name, update in (("inj_en_rise", 3), ("swap_rise", 4), ("dac8_fall", 4),
                         ("mc0_rise", 5)):
        assert name in figures, log[-4000:]
        lag = figures[name] - update_time(update)
        assert 0.0 < lag < 100e-12, (name, figures[name])
    assert figures["band3_level"] == pytest.approx(1.2)

    # The deck's signs give the gear 8, 8, 4, 4, 2, 2 and then 1 LSB
    codes = [figures.get(f"dac_after_{update}") for update in range(3, 11)]
    assert codes == [256, 248, 240, 244, 248, 246, 244, 245], log[-4000:]

    # ivlng starts every input at 0, so reset (mc = 7) shows at once
    assert 0.0 < figures["mc0_reset_rise"] < 100e-12, log[-4000:]


def test_cosim_deck_lines_text():
    lines = cosim.deck_lines("logic.vvp", 1.2, 2e-9).splitlines()
    assert "valt alt_src 0 0" in lines
    # ngspice lists a vector MSB first, so alt (din[4]) leads and ref_in ends
    assert "asample [alt_src divq tdc_q rst_src ref_in] [q_alt q_divq q_tdc q_rst q_ref] sample" in lines
    # dout from bit 31 down, then dout_high from bit 38 down
    assert any(line.startswith("alogic [q_alt q_divq q_tdc q_rst q_ref] [q_s_applied ")
               and " q_dac0 q_skip_n q_trim5 " in line and line.endswith(" q_trim0] logic")
               for line in lines)
    # the trim reaches t0 to t5 and skip_n its own net, each through its source resistance
    for name, port in [(f"trim{bit}", f"t{bit}") for bit in range(6)] + [("skip_n", "skip_n")]:
        assert f"r_{name} {port} l_{name} {cosim.CODE_SOURCE_OHMS}" in lines

    stepped = cosim.deck_lines("logic.vvp", 1.2, 2e-9, alt_time=300e-9).splitlines()
    assert "valt alt_src 0 pwl(0 0 3.0000e-07 0 3.0005e-07 1.2)" in stepped
    assert [line for line in stepped if not line.startswith("valt")] == \
        [line for line in lines if not line.startswith("valt")]
    with pytest.raises(ValueError):
        cosim.deck_lines("logic.vvp", 1.2, 2e-9, alt_time=0.0)
    with pytest.raises(ValueError):
        cosim.deck_lines("build/Logic.vvp", 1.2, 2e-9)


# Kit cells of deck_lines as ideal switches, so the deck runs without the kit
IDEAL_CELLS = """
.subckt sg13g2_buf_1 X A VDD VSS
bx X VSS v = v(A, VSS) > v(VDD, VSS) / 2 ? v(VDD, VSS) : 0
.ends
.subckt sg13g2_or2_1 X A B VDD VSS
bx X VSS v = (v(A, VSS) > v(VDD, VSS) / 2 || v(B, VSS) > v(VDD, VSS) / 2) ? v(VDD, VSS) : 0
.ends
"""


def deck_code_lines(name, time, port, width):
    lines = ["let code = 0"]
    for index in reversed(range(width)):
        lines += [f"meas tran level find v({port}{index}) at={time}",
                  "let code = 2 * code + (level gt 0.6)"]
    return lines + [f'echo "{name} = $&code"']


# ngspice lowercases the deck, so the ids keep the temporary path lowercase
@pytest.mark.parametrize("alt_time", [None, 300e-9], ids=["low", "step"])
def test_cosim_deck_lines_switch(tmp_path, alt_time):
    # FCW 11.25 with preset 256, then FCW 11 with preset 300 after alt rises.
    # The release edge of reset is at 37.5 ns, so update n falls at 62.5 ns +
    # n x 25 ns. alt rises at 300 ns and is sampled at update 10; update 12
    # turns injection off and update 15 on again (restart 3).
    tool("iverilog")
    vvp = cosim.build(str(tmp_path / "logic"), Fraction(45, 4), 8, 256, 4, 16, 4, 450, 0, 64, 110,
                      fcw_alt=Fraction(11), dac_alt=300, restart=3)
    control = [".control", "tran 20p 600n 0 100p",
               "meas tran t_on when v(inj_en)=0.6 rise=1", 'echo "inj_en_rise_1 = $&t_on"',
               "let t_off = -1", "meas tran t_off when v(inj_en)=0.6 fall=1",
               'echo "inj_en_fall_1 = $&t_off"',
               "let t_on = -1", "meas tran t_on when v(inj_en)=0.6 rise=2",
               'echo "inj_en_rise_2 = $&t_on"',
               "meas tran swap_high max v(swap) from=440n to=600n", 'echo "swap_high = $&swap_high"']
    control += deck_code_lines("dac_before", "350n", "d", 9)
    control += deck_code_lines("dac_off", "375n", "d", 9)
    control += deck_code_lines("fine_end", "590n", "f", 7)
    control += [".endc", ".end"]
    deck = "\n".join(["deck_lines with alt", ".option method=trap", IDEAL_CELLS,
                      "vlog vdd_logic 0 1.2", "vkick kick 0 0",
                      "vref ref_in 0 pulse(0 1.2 0 40p 40p 12.46n 25n)",
                      "vtdc tdc_q 0 pulse(0 1.2 3n 40p 40p 24.96n 50n)",
                      "vdivq divq 0 pulse(0 1.2 4n 40p 40p 49.96n 100n)",
                      cosim.deck_lines(vvp, 1.2, 2e-9, alt_time=alt_time)] + control) + "\n"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([tool("ngspice"), "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}

    def update_time(update):
        return 62.52e-9 + 25e-9 * update

    assert 0.0 < figures["inj_en_rise_1"] - update_time(3) < 100e-12, log[-4000:]
    if alt_time is None:
        assert figures["inj_en_fall_1"] < 0, log[-4000:]
        assert figures["dac_off"] != 300
    else:
        assert 0.0 < figures["inj_en_fall_1"] - update_time(12) < 100e-12, log[-4000:]
        assert 0.0 < figures["inj_en_rise_2"] - update_time(15) < 100e-12, log[-4000:]
        # the code at the change, moved by the preset difference 300 - 256
        assert figures["dac_before"] != 256
        assert figures["dac_off"] == figures["dac_before"] + 44
        # integer mode: no swap, and the DTC word d0 = 64 (R = 110: coarse 0)
        assert figures["swap_high"] < 0.1
        assert figures["fine_end"] == 64


# With alternating signs and a terminal count every second period the first
# lock stage holds at update 38 (windows of 32), and the trim shows its
# preset, 21, on t0 to t5 from reset on. Without skips locked rises there.
# With a skip every fourth update the second stage starts instead: every
# reading after a skip falls on a set sign, so the trim walks up a code a
# reading (24 at 1.39 us) and locked stays low through the run.
@pytest.mark.parametrize("skip_period", [0, 4])
def test_cosim_deck_lines_trim(tmp_path, skip_period):
    tool("iverilog")
    vvp = cosim.build(str(tmp_path / "logic"), Fraction(11), 8, 256, 4, 32, 8, 450, 0, 64, 110,
                      skip_period=skip_period, trim_preset=21)
    control = [".control", "tran 20p 1.4u 0 100p",
               "let t_skip = -1", "meas tran t_skip when v(skip_n)=0.6 fall=1",
               'echo "skip_fall = $&t_skip"',
               "let t_back = -1", "meas tran t_back when v(skip_n)=0.6 rise=2",
               'echo "skip_rise = $&t_back"',
               "meas tran skip_start find v(skip_n) at=1n", 'echo "skip_start = $&skip_start"',
               "let t_lock = -1", "meas tran t_lock when v(l_locked)=0.6 rise=1",
               'echo "lock_rise = $&t_lock"']
    control += deck_code_lines("trim_reset", "30n", "t", 6)
    control += deck_code_lines("trim_end", "1.39u", "t", 6)
    control += [".endc", ".end"]
    deck = "\n".join(["deck_lines with the trim", ".option method=trap", IDEAL_CELLS,
                      "vlog vdd_logic 0 1.2", "vkick kick 0 0",
                      "vref ref_in 0 pulse(0 1.2 0 40p 40p 12.46n 25n)",
                      "vtdc tdc_q 0 pulse(0 1.2 3n 40p 40p 24.96n 50n)",
                      "vdivq divq 0 pulse(0 1.2 4n 40p 40p 49.96n 100n)",
                      cosim.deck_lines(vvp, 1.2, 2e-9)] + control) + "\n"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([tool("ngspice"), "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}

    def update_time(update):
        return 62.52e-9 + 25e-9 * update

    assert figures["trim_reset"] == 21, log[-4000:]
    assert figures["skip_start"] == pytest.approx(1.2)
    if skip_period == 0:
        assert figures["lock_rise"] > 0, log[-4000:]
        assert figures["skip_fall"] < 0
        assert figures["trim_end"] == 21
    else:
        # skip_n falls at an update and rises at the next
        fall = figures["skip_fall"]
        assert figures["lock_rise"] < 0, log[-4000:]
        assert any(0.0 < fall - update_time(k) < 100e-12 for k in range(40, 56)), fall
        assert figures["skip_rise"] - fall == pytest.approx(25e-9, abs=100e-12)
        assert figures["trim_end"] == 24


if __name__ == "__main__":
    write_cases()
    sys.exit(0)

#!/usr/bin/env python3
# ==============================================================================
# logic.py   register-level bench of the Squedge controller
# ==============================================================================
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from logic_cases import run_cases

ROOT = Path(__file__).resolve().parents[1]
TOP = "squedge_logic"
RESET_UPDATES = 8
RELEASED_UPDATES = 100

# The system holds rst_n low from power-up with ref_in running, the analog
# blocks off (tdc_q and divq low) and the register port idle. Every output bit
# is checked at each falling edge, from the first one, which applies the
# reset, until RELEASED_UPDATES after the synchroniser has let it go.
RESET_BENCH = """\
`timescale 1ns/1ps
module logic_reset_bench;
    logic        ref_in = 1'b1;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic        tdc_q = 1'b0;
    logic        divq = 1'b0;
    logic [15:0] reg_rdata;
    logic        locked, cal_fail, swap, inj_en, skip_n, en;
    logic [3:0]  band, dtc_coarse;
    logic [8:0]  dac;
    logic [6:0]  dtc_fine;
    logic [5:0]  trim;
    logic [2:0]  mc;
    logic [54:0] outputs;
    logic [54:0] unknown = '0;
    int          samples = 0;

    {top} dut (.*);

    assign outputs = {{reg_rdata, locked, cal_fail, band, dac, dtc_coarse, dtc_fine,
                      swap, mc, inj_en, skip_n, trim, en}};

    always #12.5 ref_in = ~ref_in;

    task automatic sample();
        samples++;
        for (int i = 0; i < 55; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    initial begin
        repeat ({reset_updates}) begin
            @(negedge ref_in);
            #1 sample();
        end
        #5 rst_n = 1'b1;
        repeat ({released_updates} + 2) begin
            @(negedge ref_in);
            #1 sample();
        end
        $display("samples = %0d", samples);
        $display("unknown_bits = %b", unknown);
        $finish;
    end
endmodule
"""


# ------------------------------------------------------------------------------
# Sources and tools
# ------------------------------------------------------------------------------
def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise FileNotFoundError(f"no {TOP}.sv in {ROOT / 'rtl'}")
    return sources


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} is not installed")
    return path


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def parse_reset_log(log):
    """Number of output bits seen as x or z, from the bench's two lines."""
    samples = re.search(r"^samples = (\d+)$", log, re.MULTILINE)
    unknown = re.search(r"^unknown_bits = ([01xz]+)$", log, re.MULTILINE)
    if samples is None or unknown is None:
        raise ValueError("reset bench printed no result")
    if int(samples.group(1)) != RESET_UPDATES + RELEASED_UPDATES + 2:
        raise ValueError(f"reset bench took {samples.group(1)} samples")
    bits = unknown.group(1)
    if len(bits) != 55 or set(bits) - {"0", "1"}:
        raise ValueError(f"reset bench gave a garbled mask {bits!r}")
    return bits.count("1")


def reset_test(work_dir, sources=None):
    """Build and run the reset bench in Icarus; returns reset_unknowns."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    bench = work_dir / "logic_reset_bench.sv"
    bench.write_text(RESET_BENCH.format(top=TOP, reset_updates=RESET_UPDATES,
                                        released_updates=RELEASED_UPDATES))
    vvp = work_dir / "logic_reset_bench.vvp"
    sources = rtl_sources() if sources is None else sources
    built = subprocess.run([tool("iverilog"), "-g2012", "-s", "logic_reset_bench", "-o", str(vvp)]
                           + [str(source) for source in sources] + [str(bench)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True,
                         timeout=600)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return parse_reset_log(ran.stdout)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    work_dir = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="logic_"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        unknowns = reset_test(work_dir / "reset")
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic: reset test failed: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    print(f"reset_unknowns = {unknowns}")
    print(f"logic: reset test took {seconds:.1f} CPU s")

    # closed-loop cases around the model
    failures, cases = run_cases(work_dir)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

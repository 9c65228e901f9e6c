# ==============================================================================
# logic_cases_outcomes.py   cocotb cases with known outcomes for the tally
# ==============================================================================
import cocotb
from cocotb.triggers import Timer

from closed_loop import finish


@cocotb.test()
async def integer_lock(dut):
    await Timer(25, "ns")
    finish("integer_lock", [("runs", True)], "passes")


@cocotb.test()
async def relock(dut):
    await Timer(25, "ns")
    raise RuntimeError("crash before the end")


@cocotb.test()
async def dac_end(dut):
    await Timer(25, "ns")
    finish("dac_end", [("runs", True), ("a check that misses", False)], "runs, then misses")

import csv
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model.params import from_dict  # noqa: E402
from rtl_cases import Bench  # noqa: E402


class StartBench(Bench):
    """The logic bench's plant and clocks, with the input edges and logic clock on the settling run's phase."""

    async def start(self, first_edge_ps, divider):
        dut = self.dut
        for name in ("clk", "rst_n", "dec", "win", "stby", "reg_we", "reg_re", "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        await Timer(max(round(first_edge_ps) - 100, 1), unit="ps")
        self.checking = True
        cocotb.start_soon(Clock(dut.reg_clk, round(1e12 / self.reg_hz), unit="ps").start())
        self.edge_time = float(first_edge_ps)
        self.divider = divider
        cocotb.start_soon(self.run_input())


async def at_ps(time_ps):
    delay = round(time_ps) - get_sim_time("ps")
    if delay > 0:
        await Timer(delay, unit="ps")


@cocotb.test()
async def run_agreement(dut):
    setup = json.loads(Path(os.environ["AGREEMENT_SETUP"]).read_text())
    corner = from_dict(setup["record"])
    bench = StartBench(dut, corner, setup["frequency_hz"], setup["input_duty"])
    code = setup["code"]
    bench.plant.preload(code, code, setup["vd_v"], setup.get("drive_v"), armed=False)
    await bench.start(setup["first_edge_ps"], setup["divider"])

    # RESET RELEASE AND DUTY STEP
    # The duty loop is set at the step's first period, half a period ahead of its edge, so the
    # plant's next call starts that period from the step's state.
    events = sorted([(setup["release_ps"], "release"), (setup["duty_set_ps"], "duty")])
    for time_ps, event in events:
        await at_ps(time_ps)
        if event == "release":
            dut.rst_n.value = 1
        else:
            bench.plant.duty_loop.set_state(setup["duty_vd_v"], setup.get("duty_drive_v"), armed=False)
    await at_ps(setup["stop_ps"])

    # TRACE
    with open(setup["periods"], "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "code_m", "ld", "phase_error_ps", "duty", "vd_v"])
        for index, _, values, sample, gated, stopped, _ in bench.trace:
            if sample is None or gated or stopped:
                continue
            code_m = values["code_m"]
            writer.writerow([index, "x" if code_m is None else code_m, values["ld"],
                             f"{sample.phase_error_ps:.4f}", f"{sample.duty:.6f}", f"{sample.vd_v:.6f}"])
    if bench.unknown:
        raise RuntimeError(f"unknown controller output from {bench.unknown[0][0]} ps: {bench.unknown[0][1]}")

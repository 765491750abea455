import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import icarus

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cosim  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / "line_fit.sv"]
PERIOD_FS = round(loop.PERIOD * 1e15)
GUARD_FS = round(2 * loop.SETTLE_STEP * 1e15)

# One fitted line per code, fed the same 3.2 GHz clocks. Code k's table entry makes the master's
# analog delay one period plus (k - 64) * 0.1 ps, and the slave's a quarter of that, so the
# master's output edges land near its next input edge, as at lock. Every output event must keep
# GUARD_FS from every input edge, so that d_cosim never sees both in one analog step.
GAP_BENCH = r"""
`timescale 1fs / 1fs
module tb;
  parameter int MASTER_LATENCY = 0;
  parameter int SLAVE_LATENCY = 0;
  parameter int PERIOD = 312500;
  parameter int CYCLES = 40;
  logic ck = 0;
  logic [6:0] code = 0;
  logic ld = 0;
  longint last_input = 0;
  longint closest = 64'h7fffffffffffffff;
  int outputs = 0;
  logic [127:0] fb, sout;

  for (genvar k = 0; k < 128; k++) begin : line
    line_fit #(.INIT_CODE(k), .MASTER_LATENCY_FS(MASTER_LATENCY), .SLAVE_LATENCY_FS(SLAVE_LATENCY))
      dut (.ck_m(ck), .ck_s(ck), .code_m(code), .code_s(code), .ld(ld), .fb(fb[k]), .sout(sout[k]));
  end

  function automatic longint gap(input longint now);
    longint phase = (now - PERIOD / 4) % (PERIOD / 2);
    return phase < PERIOD / 2 - phase ? phase : PERIOD / 2 - phase;
  endfunction

  always @(fb or sout) if ($time > 2 * PERIOD) begin
    outputs++;
    if (gap($time) < closest) closest = gap($time);
  end

  initial begin
    #(PERIOD / 4);
    repeat (2 * CYCLES) #(PERIOD / 2) ck = ~ck;
    $display("RESULT outputs=%0d", outputs);
    $display("RESULT closest_fs=%0d", closest);
    $finish;
  end
endmodule
"""


def gap_table(folder):
    lines = []
    for code in range(128):
        master = PERIOD_FS + (code - 64) * 100
        lines.append(f"{round(master / 4):08x}\n")
    (folder / "line_fit.hex").write_text("".join(lines))


def nominal_latency_fs():
    return round((loop.COSIM_DELAY + loop.BRIDGE_LATENCY) * 1e15)


@pytest.mark.parametrize("correction", [-1, 0, 1])
def test_output_events_keep_clear_of_input_edges(tmp_path, correction):
    latency = nominal_latency_fs() + correction * round(loop.LATENCY_LIMIT * 1e15)
    gap_table(tmp_path)
    run, results = icarus.run_bench(tmp_path, GAP_BENCH, MODEL, MASTER_LATENCY=latency, SLAVE_LATENCY=latency)
    assert run.returncode == 0, run.stdout + run.stderr
    assert results["outputs"] > 128 * 40
    assert results["closest_fs"] >= GUARD_FS


def test_old_latency_puts_master_edges_on_input_edges(tmp_path):
    # the co-simulation delay of 1 ps that lost pulses at ss
    latency = 3200
    gap_table(tmp_path)
    run, results = icarus.run_bench(tmp_path, GAP_BENCH, MODEL, MASTER_LATENCY=latency, SLAVE_LATENCY=latency)
    assert run.returncode == 0, run.stdout + run.stderr
    assert results["closest_fs"] < GUARD_FS


def test_latency_longer_than_the_path_is_fatal(tmp_path):
    gap_table(tmp_path)
    run, _ = icarus.run_bench(tmp_path, GAP_BENCH, MODEL, MASTER_LATENCY=0, SLAVE_LATENCY=PERIOD_FS)
    assert run.returncode != 0 or "FATAL" in run.stdout + run.stderr
    assert "leaves no delay" in run.stdout + run.stderr


def test_missing_table_is_fatal(tmp_path):
    run, _ = icarus.run_bench(tmp_path, GAP_BENCH, MODEL, MASTER_LATENCY=0, SLAVE_LATENCY=0)
    assert "incomplete" in run.stdout + run.stderr or run.returncode != 0


# CO-SIMULATION

SOURCES = """vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 156.25p 20p 20p 136.25p 312.5p)
rck ck ck_m 1
rcks ck ck_s 1
vlogic ck_logic 0 pulse(0 {vdd} 256.25p 20p 20p 605p 1250p)
vrst rst_n 0 0
vdec dec 0 0
vwin win 0 0
vstby stby 0 0
rm mfit 0 1k
rs sout 0 1k"""


def pulses(folder, master_delay):
    """Rising edges of ck_m, mfit and sout in a 10 ns deck of bridges and the bench's co-simulation,
    with the fitted master at master_delay seconds and the slave a quarter of it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    table = {code: master_delay / 4 for code in range(128)}
    image = loop.compile_fitted_loop(folder, table, 40)
    lines = [".param vdd=0.7", SOURCES,
             cosim.controller_lines(image=image, clk="ck_logic", extra_in=("ck_m", "ck_s"),
                                    extra_out=("mfit", "sout"), buffers=False, delay=loop.COSIM_DELAY),
             f".tran 1p 10n 0 {loop.SETTLE_STEP:g}",
             ".control", "run", "set wr_singlescale", "wrdata pulses.dat v(ck_m) v(mfit) v(sout)", ".endc", ".end"]
    (folder / "pulses.sp").write_text("* fitted line pulses\n" + "\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "pulses.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    time_axis, values = measure.read_wrdata(folder / "pulses.dat", ["v(ck_m)", "v(mfit)", "v(sout)"])
    return {name: measure.crossings(time_axis, values[f"v({name})"], 0.35, "rise") for name in ("ck_m", "mfit", "sout")}


@pytest.mark.parametrize("extra_ps", [0.0, 1.0, 2.0, 2.95, 3.5])
def test_fitted_line_keeps_every_pulse_near_a_period(tmp_path, extra_ps):
    edges = pulses(tmp_path, loop.PERIOD + extra_ps * 1e-12)
    inputs = edges["ck_m"].size
    # the master's last edge is still in flight at the end
    assert edges["mfit"].size == inputs - 1
    assert edges["sout"].size == inputs
    delays = edges["sout"] - edges["ck_m"]
    assert np.ptp(delays) < 2.5e-12

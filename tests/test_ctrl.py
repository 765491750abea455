from pathlib import Path

import pytest

import icarus

ROOT = Path(__file__).resolve().parent.parent

# The stub line takes the code on a falling input edge while ld is high, and the
# detector answers three input periods later (line transit, sample, retime), as the
# transistor blocks do, or LATE periods later still. The logic clock is the input divided by four.
TESTBENCH = r"""
`timescale 1ps / 1ps
module tb;
  parameter int INIT = 40;
  parameter int TARGET = 52;
  parameter int CYCLES = 600;
  parameter int DROP = 3;
  parameter bit WIN = 1;
  parameter bit STANDBY = 0;
  parameter int LATE = 0;         // extra detector delay in input periods

  logic clk_in = 0, gate = 1, rst_n = 0, win = WIN, stby = 0;
  logic [1:0] divider = 0;
  logic clk;
  logic [6:0] code_m, code_s, line_code;
  logic ld, lock, fl_en, pdn1, pdn2, pup1, pup2;
  logic transit = 0, sample = 0, dec = 0;
  logic [15:0] late = 0;
  int cycle = 0, lock_cycle = -1, low_code = 127, high_code = 0, failures = 0;

  ctrl #(.INIT_CODE(7'(INIT)), .DROP(DROP)) dut (.*);

  // CLOCKS
  always #156 clk_in = ~clk_in & gate;
  always @(posedge clk_in) divider <= divider + 2'd1;
  assign clk = divider[1];

  // LINE AND DETECTOR STUB
  initial line_code = 7'(INIT);
  always @(negedge clk_in) if (ld) line_code <= code_m;
  always @(posedge clk_in) begin
    transit <= line_code < TARGET;
    sample <= transit;
    late <= {late[14:0], sample};
    dec <= LATE ? late[LATE - 1] : sample;
  end

  // CHECKS
  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (cycle > 2 && ^{code_m, code_s, ld, lock, fl_en, pdn1, pdn2, pup1, pup2} === 1'bx) begin
      $display("FAIL unknown output at cycle %0d", cycle);
      failures++;
    end
    if (code_s !== code_m) begin
      $display("FAIL code_s differs at cycle %0d", cycle);
      failures++;
    end
    if (lock && lock_cycle < 0) lock_cycle = cycle;
    if (lock_cycle >= 0 && cycle > lock_cycle) begin
      if (code_m < low_code) low_code = code_m;
      if (code_m > high_code) high_code = code_m;
    end
  end

  initial begin
    #2000 rst_n = 1;
    wait (cycle == CYCLES);
    if (STANDBY) begin
      @(negedge clk_in);
      gate = 0;
      #500 stby = 1;
      #1;
      $display("RESULT lock_in_standby=%0d", lock);
      $display("RESULT code_in_standby=%0d", code_m);
      #5000 stby = 0;
      #500 gate = 1;
      lock_cycle = -1;
      wait (cycle == 2 * CYCLES);
    end
    $display("RESULT lock=%0d", lock);
    $display("RESULT lock_cycle=%0d", lock_cycle);
    $display("RESULT low_code=%0d", low_code);
    $display("RESULT high_code=%0d", high_code);
    $display("RESULT final_code=%0d", code_m);
    $display("RESULT fl_en=%0d", fl_en);
    $display("RESULT presets=%0d", {pdn1, pdn2, pup1, pup2});
    $display("RESULT failures=%0d", failures);
    $finish;
  end
endmodule
"""


def simulate(tmp_path, **parameters):
    run, results = icarus.run_bench(tmp_path, TESTBENCH, **parameters)
    if run.returncode != 0 or "failures" not in results:
        pytest.fail(f"bench did not finish:\n{run.stdout}\n{run.stderr}")
    return results, run.stdout


@pytest.mark.parametrize("start, target", [(40, 52), (90, 70), (7, 9)])
def test_tracks_and_locks(tmp_path, start, target):
    results, log = simulate(tmp_path, INIT=start, TARGET=target)
    assert results["failures"] == 0, log
    assert results["lock"] == 1
    assert 0 < results["lock_cycle"] < 9 * abs(target - start) + 9 * 12
    assert {results["low_code"], results["high_code"]} <= {target - 1, target}
    assert results["high_code"] - results["low_code"] <= 1


def test_carry_into_coarse(tmp_path):
    results, log = simulate(tmp_path, INIT=5, TARGET=12)
    assert results["failures"] == 0, log
    assert results["high_code"] == 12 and results["low_code"] >= 11


def test_reset_outputs(tmp_path):
    results, log = simulate(tmp_path, INIT=64, TARGET=64, CYCLES=40)
    assert results["failures"] == 0, log
    assert results["fl_en"] == 1
    assert results["presets"] == 0


def test_no_lock_outside_duty_window(tmp_path):
    results, log = simulate(tmp_path, INIT=50, TARGET=52, WIN=0)
    assert results["failures"] == 0, log
    assert results["lock"] == 0
    assert {results["low_code"], results["high_code"]} == {127, 0}


def test_standby_clears_lock_and_keeps_code(tmp_path):
    results, log = simulate(tmp_path, INIT=48, TARGET=52, STANDBY=1, CYCLES=300)
    assert results["failures"] == 0, log
    assert results["lock_in_standby"] == 0
    assert results["code_in_standby"] in (51, 52)
    assert results["lock"] == 1
    assert results["final_code"] in (51, 52)


def test_stale_samples_break_lock(tmp_path):
    # Eight periods more of detector delay make three of the four samples after a move stale
    # at DROP = 0, so the vote steps past the lock point.
    results, log = simulate(tmp_path, INIT=48, TARGET=52, DROP=0, LATE=8)
    assert results["failures"] == 0, log
    assert results["lock"] == 0 or results["high_code"] - results["low_code"] > 1


def test_drop_covers_a_longer_detector(tmp_path):
    results, log = simulate(tmp_path, INIT=48, TARGET=52, DROP=3, LATE=4)
    assert results["failures"] == 0, log
    assert results["lock"] == 1
    assert {results["low_code"], results["high_code"]} <= {51, 52}


# BENCH START STATE
# The loop bench's wrapper starts the controller in lock with two samples still to drop
# and three votes cast, so the sample taken at the second edge alone decides the third.
START_BENCH = r"""
`timescale 1ps / 1ps
module tb;
  parameter bit FIRST = 1;
  parameter bit SECOND = 1;
  parameter int VOTES = 2;
  logic clk = 0, rst_n = 1, dec = FIRST, win = 1, stby = 0;
  logic [6:0] code_m, code_s;
  logic ld, lock, fl_en, pdn1, pdn2, pup1, pup2;

  ctrl_start #(.INIT_CODE(7'd40), .SHORT_VOTES(VOTES)) dut (.*);

  initial begin
    #160 clk = 1;
    $display("RESULT lock_at_start=%0d", lock);
    #625 clk = 0;
    dec = SECOND;
    #625 clk = 1;
    $display("RESULT code_after_second=%0d", code_m);
    #625 clk = 0;
    dec = ~SECOND;
    #625 clk = 1;
    #1 $display("RESULT code_after_third=%0d", code_m);
    $display("RESULT failures=0");
    $finish;
  end
endmodule
"""


def simulate_start(tmp_path, **parameters):
    run, results = icarus.run_bench(tmp_path, START_BENCH, [ROOT / "benches" / "ctrl_start.sv"], **parameters)
    if run.returncode != 0 or "failures" not in results:
        pytest.fail(f"bench did not finish:\n{run.stdout}\n{run.stderr}")
    return results


@pytest.mark.parametrize("second, votes, code", [(1, 2, 41), (0, 2, 40), (0, 1, 39), (1, 1, 40)])
def test_start_state_steps_on_the_second_sample(tmp_path, second, votes, code):
    results = simulate_start(tmp_path, FIRST=1 - second, SECOND=second, VOTES=votes)
    assert results["failures"] == 0
    assert results["lock_at_start"] == 1
    assert results["code_after_second"] == 40
    assert results["code_after_third"] == code

from pathlib import Path

import pytest

import icarus

ROOT = Path(__file__).resolve().parent.parent

# The stub line takes the code on a falling input edge while ld is high and delays the input
# by four sections of FIRST_PS + code * STEP_PS. The detector samples the delayed input at the
# reference edge, so it reads high only when the line is short of a period by less than the
# input's high time, and answers three input periods after the capture, as the transistor
# blocks do. The logic clock is the input divided by four; reg_clk runs at 100 MHz.
TESTBENCH = r"""
`timescale 1ps / 1ps
module tb;
  parameter int PERIOD = 312;
  parameter int DUTY_PCT = 50;
  parameter real FIRST_PS = 20.0;
  parameter real STEP_PS = 1.0;
  parameter int CYCLES = 1500;
  parameter bit WIN = 1;
  parameter bit STANDBY = 0;
  parameter int NEW_PERIOD = 0;    // input period after CYCLES, 0 for none
  parameter int FREQ_MIN = 0;
  parameter int FREQ_MAX = 255;
  parameter bit STOP = 0;          // input clock stopped after CYCLES
  parameter int DROP = 3;
  parameter int LATE = 0;          // extra detector delay in input periods

  logic clk_in = 0, gate = 1, rst_n, win = WIN, stby = 0;
  logic reg_clk = 0, reg_we = 0, reg_re = 0;
  logic [2:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0, reg_rdata;
  logic [1:0] divider = 0;
  logic clk;
  logic [6:0] code_m, code_s, line_code = 0;
  logic ld, lock, lol, oor, fl_en, pdn1, pdn2, pup1, pup2;
  logic transit = 0, sample = 0, dec = 0;
  logic [15:0] late = 0;
  int period = PERIOD;
  int cycle = 0, lock_cycle = -1, low_code = 127, high_code = 0, failures = 0, restarts = 0, lock_rises = 0;
  logic lock_last = 0;
  real delay;

  ctrl dut (.*);
  defparam dut.track.DROP = DROP;

  // CLOCKS
  always begin
    #(period * DUTY_PCT / 100) clk_in = 0;
    #(period - period * DUTY_PCT / 100) clk_in = gate;
  end
  always @(posedge clk_in) divider <= divider + 2'd1;
  assign clk = divider[1];
  always #5000 reg_clk = ~reg_clk;

  // LINE AND DETECTOR STUB
  always @(negedge clk_in) if (ld) line_code <= code_m;
  always @(posedge clk_in) begin
    delay = 4.0 * (FIRST_PS + line_code * STEP_PS);
    transit <= (period - (delay - period * $floor(delay / period))) < period * DUTY_PCT / 100.0;
    sample <= transit;
    late <= {late[14:0], sample};
    dec <= LATE ? late[LATE - 1] : sample;
  end

  // CHECKS
  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (rst_n && ^{code_m, code_s, ld, lock, lol, oor, fl_en, pdn1, pdn2, pup1, pup2, reg_rdata} === 1'bx) begin
      $display("FAIL unknown output at cycle %0d", cycle);
      failures++;
    end
    if (code_s !== code_m) begin
      $display("FAIL code_s differs at cycle %0d", cycle);
      failures++;
    end
    if (ld && code_m == 0 && dut.track.state == 2'd1 && cycle > 10) restarts++;
    if (lock && !lock_last) lock_rises++;
    lock_last <= lock;
    if (lock && lock_cycle < 0) lock_cycle = cycle;
    if (lock_cycle >= 0 && cycle > lock_cycle) begin
      if (code_m < low_code) low_code = code_m;
      if (code_m > high_code) high_code = code_m;
    end
  end

  task automatic write_register(input logic [2:0] address, input logic [7:0] value);
    @(negedge reg_clk) begin reg_addr = address; reg_wdata = value; reg_we = 1; end
    @(negedge reg_clk) reg_we = 0;
  endtask

  task automatic read_register(input logic [2:0] address, input bit clear, output logic [7:0] value);
    @(negedge reg_clk) begin reg_addr = address; reg_re = clear; end
    if (!clear) begin
      // STATUS addressed without reg_re: reg_rdata holds, so the flags are read from the pins
      @(negedge reg_clk) value = {5'd0, oor, lol, lock};
    end else begin
      @(negedge reg_clk) begin reg_re = 0; value = reg_rdata; end
    end
  endtask

  logic [7:0] status;

  // rst_n starts unknown and falls at 1 ps, so the asynchronous reset sees an edge
  initial begin
    #1 rst_n = 0;
    #1 if (^{code_m, code_s, ld, lock, lol, oor, fl_en, pdn1, pdn2, pup1, pup2, reg_rdata} === 1'bx) begin
      $display("FAIL unknown output in reset");
      failures++;
    end
    #20000 rst_n = 1;
    write_register(3'd3, 8'(FREQ_MIN));
    write_register(3'd4, 8'(FREQ_MAX));
    wait (cycle == CYCLES);
    $display("RESULT lock_before=%0d", lock);
    $display("RESULT code_before=%0d", code_m);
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
    end
    if (NEW_PERIOD > 0) begin
      period = NEW_PERIOD;
      lock_cycle = -1;
      low_code = 127;
      high_code = 0;
    end
    if (STOP) gate = 0;
    #(CYCLES * 4 * PERIOD);
    read_register(3'd2, 0, status);
    $display("RESULT lol_peek=%0d", status[1]);
    read_register(3'd2, 0, status);
    $display("RESULT lol_after_peek=%0d", status[1]);
    read_register(3'd2, 1, status);
    $display("RESULT status_read=%0d", status);
    read_register(3'd2, 1, status);
    $display("RESULT status_after_read=%0d", status);
    $display("RESULT lock=%0d", lock);
    $display("RESULT oor=%0d", oor);
    $display("RESULT lock_cycle=%0d", lock_cycle);
    $display("RESULT lock_rises=%0d", lock_rises);
    $display("RESULT low_code=%0d", low_code);
    $display("RESULT high_code=%0d", high_code);
    $display("RESULT final_code=%0d", code_m);
    $display("RESULT restarts=%0d", restarts);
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


def lock_code(period, first, step):
    """Largest code whose four sections stay short of the period."""
    return max(code for code in range(128) if 4 * (first + code * step) < period)


@pytest.mark.parametrize("period, duty, first, step", [
    (312, 40, 18.0, 1.4),    # 3.2 GHz, 40% input, slow line: the search must not step over the high time
    (312, 60, 10.0, 0.9),
    (416, 50, 12.0, 1.1),    # 2.4 GHz
])
def test_cold_lock_at_one_period(tmp_path, period, duty, first, step):
    results, log = simulate(tmp_path, PERIOD=period, DUTY_PCT=duty, FIRST_PS=first, STEP_PS=step)
    target = lock_code(period, first, step)
    assert results["failures"] == 0, log
    assert results["lock"] == 1 and results["oor"] == 0
    assert {results["low_code"], results["high_code"]} <= {target, target + 1}
    # search of at most 16 steps of 8 cycles, 8 fine steps of 7 and 8 updates
    assert 0 < results["lock_cycle"] < 16 * 8 + 8 * 7 + 8 * 7 + 40


def test_reset_outputs_known_and_defaults(tmp_path):
    results, log = simulate(tmp_path, CYCLES=60)
    assert results["failures"] == 0, log
    assert results["fl_en"] == 1
    assert results["presets"] == 0


def test_no_lock_outside_duty_window(tmp_path):
    results, log = simulate(tmp_path, WIN=0, CYCLES=800)
    assert results["failures"] == 0, log
    assert results["lock"] == 0 and results["lock_cycle"] == -1


def test_range_that_misses_the_period_never_locks(tmp_path):
    # 4 x (5 + 127 x 0.25) ps is 147 ps, short of the 172 ps that 40% of 416 ps would need
    results, log = simulate(tmp_path, PERIOD=416, DUTY_PCT=40, FIRST_PS=5.0, STEP_PS=0.25, CYCLES=1500)
    assert results["failures"] == 0, log
    assert results["lock_rises"] == 0
    assert results["restarts"] >= 2


def test_standby_keeps_code_and_requalifies_quickly(tmp_path):
    results, log = simulate(tmp_path, STANDBY=1, CYCLES=800)
    assert results["failures"] == 0, log
    assert results["lock_before"] == 1
    assert results["lock_in_standby"] == 0
    assert results["code_in_standby"] == results["code_before"]
    assert results["lock"] == 1
    # two updates and the duty wait of 32 cycles after its synchroniser, against about 80 from cold
    assert 0 < results["lock_cycle"] - 800 < 48


def test_period_jump_drops_lock_sets_lol_and_relocks(tmp_path):
    results, log = simulate(tmp_path, PERIOD=416, FIRST_PS=12.0, STEP_PS=1.1, NEW_PERIOD=312, CYCLES=800)
    assert results["failures"] == 0, log
    assert results["lock_before"] == 1
    assert results["lol_peek"] == 1 and results["lol_after_peek"] == 1
    assert results["status_read"] & 0b10
    assert not results["status_after_read"] & 0b10
    assert results["lock"] == 1
    assert results["final_code"] in (lock_code(312, 12.0, 1.1), lock_code(312, 12.0, 1.1) + 1)


def test_stopped_clock_sets_oor_and_lol(tmp_path):
    results, log = simulate(tmp_path, STOP=1, CYCLES=800)
    assert results["failures"] == 0, log
    assert results["lock_before"] == 1
    assert results["oor"] == 1 and results["lock"] == 0
    assert results["status_read"] & 0b110 == 0b110


def test_count_outside_the_limits_sets_oor(tmp_path):
    # 3.2 GHz with reg_clk at 100 MHz counts 512 logic cycles a window, 64 after scaling
    results, log = simulate(tmp_path, FREQ_MIN=40, FREQ_MAX=60, CYCLES=600)
    assert results["failures"] == 0, log
    assert results["oor"] == 1 and results["lock"] == 0
    results, log = simulate(tmp_path, FREQ_MIN=60, FREQ_MAX=70, CYCLES=600)
    assert results["oor"] == 0 and results["lock"] == 1


def test_stale_samples_break_lock(tmp_path):
    # Eight periods more of detector delay make three of the four samples after a move stale
    # at DROP = 0, so the vote steps past the lock point.
    results, log = simulate(tmp_path, PERIOD=416, FIRST_PS=12.0, STEP_PS=1.1, DROP=0, LATE=8)
    target = lock_code(416, 12.0, 1.1)
    assert results["failures"] == 0, log
    assert results["lock"] == 0 or results["high_code"] - results["low_code"] > 1 or \
        not {results["low_code"], results["high_code"]} <= {target, target + 1}


def test_drop_covers_a_longer_detector(tmp_path):
    results, log = simulate(tmp_path, PERIOD=416, FIRST_PS=12.0, STEP_PS=1.1, DROP=3, LATE=4)
    target = lock_code(416, 12.0, 1.1)
    assert results["failures"] == 0, log
    assert results["lock"] == 1
    assert {results["low_code"], results["high_code"]} <= {target, target + 1}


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
    $display("RESULT presets=%0d", {fl_en, pdn1, pdn2, pup1, pup2});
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
    assert results["presets"] == 0b10000


# SETTLING RUN START
# The settling run's image resets the controller and must leave it tracking from INIT_CODE,
# with no search and no load of code 0.
SETTLE_BENCH = r"""
`timescale 1fs / 1fs
module tb;
  logic clk = 0, rst_n = 0, dec = 1, win = 1, stby = 0, ck_m = 0, ck_s = 0;
  logic [6:0] code_m, code_s;
  logic ld, lock, fl_en, pdn1, pdn2, pup1, pup2, fb, sout;
  int loads = 0, lowest = 127;

  loop_fit_top #(.INIT_CODE(7'd40)) dut (.*);

  always #625000 clk = ~clk;
  always @(posedge clk) begin
    if (ld) loads++;
    if (code_m < lowest) lowest = code_m;
  end

  initial begin
    #2000000 rst_n = 1;
    #60000000;
    $display("RESULT state=%0d", dut.controller.track.state);
    $display("RESULT code=%0d", code_m);
    $display("RESULT lowest=%0d", lowest);
    $display("RESULT loads=%0d", loads);
    $display("RESULT lock=%0d", lock);
    $display("RESULT failures=0");
    $finish;
  end
endmodule
"""


def test_settling_image_starts_tracking_at_the_start_code(tmp_path):
    (tmp_path / "line_fit.hex").write_text("".join(f"{40000 + 1000 * code:08x}\n" for code in range(128)))
    run, results = icarus.run_bench(tmp_path, SETTLE_BENCH, [ROOT / "model" / "line_fit.sv",
                                                             ROOT / "model" / "loop_fit_top.sv"])
    assert results.get("failures") == 0, run.stdout + run.stderr
    assert results["state"] == 3
    assert results["lowest"] == 40
    # dec held high: one fine step up every seven logic cycles from 40, never a load of code 0
    assert 44 <= results["code"] <= 46
    assert results["loads"] == results["code"] - 40
    assert results["lock"] == 0

from pathlib import Path

import pytest

import icarus

ROOT = Path(__file__).resolve().parent.parent

# Clock edges while the start state is held must change nothing; after the release the
# sample taken at the second edge decides the third, as without a hold.
BENCH = r"""
`timescale 1ps / 1ps
module tb;
  parameter bit SECOND = 1;
  parameter int VOTES = 2;
  parameter int LOAD = 120;
  parameter int RELEASE = 130;
  logic clk = 0, rst_n = 1, dec = 0, win = 1, stby = 0;
  logic [6:0] code_m, code_s;
  logic ld, lock, fl_en, pdn1, pdn2, pup1, pup2;

  ctrl_start #(.INIT_CODE(7'd40), .SHORT_VOTES(VOTES), .LOAD_PS(LOAD), .RELEASE_PS(RELEASE)) dut (.*);

  initial begin
    #10 $display("RESULT ld_early=%0d", ld);
    #30 clk = 1;
    #20 clk = 0;
    dec = ~SECOND;
    #20 clk = 1;
    #20 clk = 0;
    $display("RESULT code_held=%0d", code_m);
    #(LOAD - 105) $display("RESULT ld_before_load_end=%0d", ld);
    #10 $display("RESULT ld_after_load_end=%0d", ld);
    #(RELEASE - LOAD + 10);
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
    $display("RESULT ld_at_end=%0d", ld);
    $display("RESULT failures=0");
    $finish;
  end
endmodule
"""


def simulate(tmp_path, **parameters):
    return icarus.run_bench(tmp_path, BENCH, [ROOT / "benches" / "ctrl_start.sv"], **parameters)


@pytest.mark.parametrize("second, votes, code", [(1, 2, 41), (0, 2, 40), (0, 1, 39), (1, 1, 40)])
def test_held_start_loads_the_code_then_votes_on_the_second_sample(tmp_path, second, votes, code):
    run, results = simulate(tmp_path, SECOND=second, VOTES=votes)
    assert results.get("failures") == 0, run.stdout + run.stderr
    assert results["ld_early"] == 1
    assert results["code_held"] == 40
    assert results["ld_before_load_end"] == 1
    assert results["ld_after_load_end"] == 0
    assert results["lock_at_start"] == 1
    assert results["code_after_second"] == 40
    assert results["code_after_third"] == code
    assert results["ld_at_end"] == 0


def test_release_before_load_end_is_refused(tmp_path):
    run, results = simulate(tmp_path, LOAD=120, RELEASE=100)
    assert "failures" not in results
    assert "RELEASE_PS must follow LOAD_PS" in run.stdout + run.stderr

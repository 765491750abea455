// Controller held in fine tracking at INIT_CODE through its reset, as the settling run starts it.
`timescale 1ps / 1ps

module ctrl_track_start #(
  parameter logic [6:0] INIT_CODE = 7'd64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       win,
  input  logic       stby,
  input  logic       reg_clk,
  input  logic       reg_we,
  input  logic       reg_re,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [6:0] code_m,
  output logic [6:0] code_s,
  output logic       ld,
  output logic       lock,
  output logic       lol,
  output logic       oor,
  output logic       fl_en,
  output logic       pdn1,
  output logic       pdn2,
  output logic       pup1,
  output logic       pup2
);

  ctrl controller (.*);

  // START STATE
  // Same start as the settling run's wrapper: the register side stays in reset (50% preset,
  // fast lock on, oor low) whatever reg_clk does, and the sequencer is let go in tracking at
  // INIT_CODE just after the internal reset releases.
  initial begin
    force controller.reg_reset_n = 1'b0;
    force controller.track.state = 2'd3;
    force controller.track.code = INIT_CODE;
    wait (rst_n === 1'b0);
    wait (controller.reset_n === 1'b1);
    #1;
    release controller.track.state;
    release controller.track.code;
  end

endmodule

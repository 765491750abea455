// Controller started in lock with its vote one sample short of a decision, for the loop bench only.
`timescale 1ps / 1ps

module ctrl_start #(
  parameter logic [6:0] INIT_CODE = 7'd64,
  parameter int DROP_LEFT = 2,    // samples still dropped after the start
  parameter int SHORT_VOTES = 2,  // short samples among the three already voted
  parameter int LOAD_PS = 0,      // ld held high from time zero until then, 0 for none
  parameter int RELEASE_PS = 1    // start state held until then
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       win,
  input  logic       stby,
  output logic [6:0] code_m,
  output logic [6:0] code_s,
  output logic       ld,
  output logic       lock,
  output logic       fl_en,
  output logic       pdn1,
  output logic       pdn2,
  output logic       pup1,
  output logic       pup2
);

  ctrl #(.INIT_CODE(INIT_CODE)) controller (.*);

  // START STATE
  // Every flop is forced from time zero to RELEASE_PS and then released, which leaves it
  // holding the value until its next clock edge, so rst_n stays high and no reset edge is
  // needed. Clock edges while the supply ramps are ignored. ld is forced high until LOAD_PS
  // so that the code latches take the start code after the ramp.
  initial begin
    if (RELEASE_PS <= LOAD_PS || RELEASE_PS < 1) $fatal(1, "RELEASE_PS must follow LOAD_PS");
    force controller.reset_sync = 2'b11;
    force controller.dec_sample = 1'b0;
    force controller.win_sync = 2'b11;
    force controller.running = 1'b1;
    force controller.drop_count = DROP_LEFT;
    force controller.sample_count = 2'd3;
    force controller.high_count = SHORT_VOTES;
    force controller.code_m = INIT_CODE;
    force controller.load_pending = 1'b0;
    force controller.ld = LOAD_PS > 0;
    force controller.last_up = 1'b0;
    force controller.moved_before = 1'b0;
    force controller.update_count = 4'd8;
    force controller.run_count = 2'd0;
    force controller.lock = 1'b1;
    force controller.duty_preset = 3'd2;
    force controller.fast_lock = 1'b1;
    if (LOAD_PS > 0) begin
      #(LOAD_PS);
      force controller.ld = 1'b0;
    end
    #(RELEASE_PS - LOAD_PS);
    release controller.reset_sync;
    release controller.dec_sample;
    release controller.win_sync;
    release controller.running;
    release controller.drop_count;
    release controller.sample_count;
    release controller.high_count;
    release controller.code_m;
    release controller.load_pending;
    release controller.ld;
    release controller.last_up;
    release controller.moved_before;
    release controller.update_count;
    release controller.run_count;
    release controller.lock;
    release controller.duty_preset;
    release controller.fast_lock;
  end

endmodule

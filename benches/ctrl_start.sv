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

  // The bench drives no register port, so the reg_clk domain stays in reset: 50% preset,
  // fast lock on, oor low.
  logic [7:0] reg_rdata;
  logic       lol;
  logic       oor;

  ctrl controller (.*, .reg_clk(1'b0), .reg_we(1'b0), .reg_re(1'b0), .reg_addr(3'd0), .reg_wdata(8'd0));

  // START STATE
  // Every flop of the tracking loop is forced from time zero to RELEASE_PS and then released,
  // which leaves it holding the value until its next clock edge, so rst_n stays high and no
  // reset edge is needed. Clock edges while the supply ramps are ignored. ld is forced high
  // until LOAD_PS so that the code latches take the start code after the ramp. The released
  // reset and the held register side stay forced.
  initial begin
    if (RELEASE_PS <= LOAD_PS || RELEASE_PS < 1) $fatal(1, "RELEASE_PS must follow LOAD_PS");
    force controller.reg_reset_n = 1'b0;
    force controller.reset_n = 1'b1;
    force controller.track.dec_sample = 1'b0;
    force controller.track.win_inside = 1'b1;
    force controller.track.oor_seen = 1'b0;
    force controller.track.oor_last = 1'b0;
    force controller.track.preset_seen = 1'b0;
    force controller.track.preset_last = 1'b0;
    force controller.track.running = 1'b1;
    force controller.track.state = 2'd3;
    force controller.track.drop_count = DROP_LEFT;
    force controller.track.sample_count = 2'd3;
    force controller.track.high_count = SHORT_VOTES;
    force controller.track.code = INIT_CODE;
    force controller.track.load_pending = 1'b0;
    force controller.track.ld = LOAD_PS > 0;
    force controller.track.last_up = 1'b0;
    force controller.track.moved_before = 1'b0;
    force controller.track.update_count = 4'd8;
    force controller.track.run_count = 2'd0;
    force controller.track.trusted = 1'b1;
    force controller.track.phase_locked = 1'b1;
    force controller.track.lol_toggle = 1'b0;
    force controller.track.duty_count = controller.track.DUTY_SETTLE;
    if (LOAD_PS > 0) begin
      #(LOAD_PS);
      force controller.track.ld = 1'b0;
    end
    #(RELEASE_PS - LOAD_PS);
    release controller.track.dec_sample;
    release controller.track.win_inside;
    release controller.track.oor_seen;
    release controller.track.oor_last;
    release controller.track.preset_seen;
    release controller.track.preset_last;
    release controller.track.running;
    release controller.track.state;
    release controller.track.drop_count;
    release controller.track.sample_count;
    release controller.track.high_count;
    release controller.track.code;
    release controller.track.load_pending;
    release controller.track.ld;
    release controller.track.last_up;
    release controller.track.moved_before;
    release controller.track.update_count;
    release controller.track.run_count;
    release controller.track.trusted;
    release controller.track.phase_locked;
    release controller.track.lol_toggle;
    release controller.track.duty_count;
  end

endmodule

// Controller and fitted line in one image, because ngspice runs one Icarus image a process.
`timescale 1fs / 1fs

module loop_fit_top #(
  parameter logic [6:0] INIT_CODE = 7'd64,
  parameter int MASTER_LATENCY_FS = 0,
  parameter int SLAVE_LATENCY_FS = 0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       win,
  input  logic       stby,
  input  logic       ck_m,
  input  logic       ck_s,
  output logic [6:0] code_m,
  output logic [6:0] code_s,
  output logic       ld,
  output logic       lock,
  output logic       fl_en,
  output logic       pdn1,
  output logic       pdn2,
  output logic       pup1,
  output logic       pup2,
  output logic       fb,
  output logic       sout
);

  // The settling run drives no register port and no reg_clk, so the reg_clk domain is held in
  // reset by force: 50% preset, fast lock on, oor low. Without a reg_clk its reset release
  // never runs, and without a falling edge of rst_n Icarus would leave it unknown.
  logic [7:0] reg_rdata;
  logic       lol;
  logic       oor;

  ctrl controller (.*, .reg_clk(1'b0), .reg_we(1'b0), .reg_re(1'b0), .reg_addr(3'd0), .reg_wdata(8'd0));

  // START STATE
  // The settling run starts in fine tracking at INIT_CODE, not in the coarse search that
  // follows a reset. The sequencer is held there through the bench's reset pulse and let go
  // just after the internal reset releases, so the first edge after reset resumes tracking
  // with the drop count, the update count and lock cleared by the reset.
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

  line_fit #(.INIT_CODE(INIT_CODE), .MASTER_LATENCY_FS(MASTER_LATENCY_FS), .SLAVE_LATENCY_FS(SLAVE_LATENCY_FS))
    line (.*);

endmodule

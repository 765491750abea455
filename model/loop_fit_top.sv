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

  ctrl #(.INIT_CODE(INIT_CODE)) controller (.*);

  line_fit #(.INIT_CODE(INIT_CODE), .MASTER_LATENCY_FS(MASTER_LATENCY_FS), .SLAVE_LATENCY_FS(SLAVE_LATENCY_FS))
    line (.*);

endmodule

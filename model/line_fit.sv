// Master and slave line as delays per code, fitted to the line bench at one corner.
`timescale 1fs / 1fs

module line_fit #(
  parameter logic [6:0] INIT_CODE = 7'd0,  // code held at start
  parameter int LATENCY_FS = 0             // bridge latency taken off each path once
) (
  input  logic       ck_m,
  input  logic       ck_s,
  input  logic [6:0] code_m,
  input  logic [6:0] code_s,
  input  logic       ld,
  output logic       fb,
  output logic       sout
);

  // SECTION DELAY TABLE
  // One entry per code in femtoseconds, written by the loop bench from the line bench.
  logic [31:0] section_fs [0:127];
  logic [6:0]  held_m = INIT_CODE;
  logic [6:0]  held_s = INIT_CODE;

  initial begin
    fb = 1'b0;
    sout = 1'b0;
    $readmemh("line_fit.hex", section_fs);
    if (^section_fs[0] === 1'bx || ^section_fs[127] === 1'bx) $fatal(1, "line_fit.hex incomplete");
  end

  // CODE CAPTURE
  // Like the sections, take the code only while the input is low and ld is high.
  always @(negedge ck_m) if (ld) held_m <= code_m;
  always @(negedge ck_s) if (ld) held_s <= code_s;

  // EDGES
  // Transport delays, because the master holds more than one period in flight.
  always @(posedge ck_m) fb <= #(4 * section_fs[held_m] - LATENCY_FS) 1'b1;
  always @(negedge ck_m) fb <= #(4 * section_fs[held_m] - LATENCY_FS) 1'b0;
  always @(posedge ck_s) sout <= #(section_fs[held_s] - LATENCY_FS) 1'b1;
  always @(negedge ck_s) sout <= #(section_fs[held_s] - LATENCY_FS) 1'b0;

endmodule

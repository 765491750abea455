// Master and slave line as delays per code, fitted to the line bench at one corner.
`timescale 1fs / 1fs

module line_fit #(
  parameter logic [6:0] INIT_CODE = 7'd0,  // code held at start
  parameter int MASTER_LATENCY_FS = 0,     // taken off the master path once
  parameter int SLAVE_LATENCY_FS = 0       // taken off the slave path once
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

  function automatic longint path_fs(input int sections, input logic [6:0] code, input int latency_fs);
    path_fs = sections * longint'(section_fs[code]) - latency_fs;
    if (path_fs <= 0) $fatal(1, "code %0d leaves no delay after the %0d fs latency", code, latency_fs);
  endfunction

  // CODE CAPTURE
  // Like the sections, take the code only while the input is low and ld is high.
  always @(negedge ck_m) if (ld) held_m <= code_m;
  always @(negedge ck_s) if (ld) held_s <= code_s;

  // EDGES
  // Transport delays, because the master holds more than one period in flight. The latencies
  // hold the co-simulation's output delay, which the bench makes long enough that no output
  // event here shares an analog step with an input edge (d_cosim drops the input edges queued
  // behind an output that cuts its step short, and whole pulses were lost).
  always @(posedge ck_m) fb <= #(path_fs(4, held_m, MASTER_LATENCY_FS)) 1'b1;
  always @(negedge ck_m) fb <= #(path_fs(4, held_m, MASTER_LATENCY_FS)) 1'b0;
  always @(posedge ck_s) sout <= #(path_fs(1, held_s, SLAVE_LATENCY_FS)) 1'b1;
  always @(negedge ck_s) sout <= #(path_fs(1, held_s, SLAVE_LATENCY_FS)) 1'b0;

endmodule

// Controller of the strobe DLL: delay code, flags, duty presets and the register port.
`timescale 1ps / 1ps

module ctrl (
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

  // RESET RELEASE
  logic reset_n;
  logic reg_reset_n;
  logic clear_n;

  ctrl_sync reset_sync (.clk, .rst_n, .d(1'b1), .q(reset_n));
  ctrl_sync reg_reset_sync (.clk(reg_clk), .rst_n, .d(1'b1), .q(reg_reset_n));

  assign clear_n = reset_n && !stby;

  // DELAY AND DUTY LOCK
  logic [1:0] state;
  logic       phase_locked;
  logic       duty_locked;
  logic       lol_toggle;
  logic       preset_toggle;

  ctrl_track track (
    .clk, .rst_n(reset_n), .stby, .dec, .win, .oor, .preset_toggle,
    .code(code_m), .ld, .phase_locked, .duty_locked, .state, .lol_toggle
  );

  assign code_s = code_m;
  assign lock   = phase_locked && duty_locked && !oor;

  // CLOCK MONITOR
  logic [7:0] freq_min;
  logic [7:0] freq_max;

  ctrl_monitor monitor (
    .clk, .clear_n, .reg_clk, .reg_rst_n(reg_reset_n), .stby, .freq_min, .freq_max, .oor
  );

  // REGISTERS AND PRESETS
  logic [2:0] preset;
  logic       fast_lock;

  ctrl_regs regs (
    .reg_clk, .reg_rst_n(reg_reset_n), .reg_we, .reg_re, .reg_addr, .reg_wdata, .reg_rdata,
    .clk, .rst_n(reset_n), .code(code_m), .state, .phase_locked, .duty_locked, .lol_toggle, .oor,
    .preset, .fast_lock, .preset_toggle, .freq_min, .freq_max, .lol
  );

  assign fl_en = fast_lock;
  assign pdn2  = preset == 3'd0;
  assign pdn1  = preset == 3'd1;
  assign pup1  = preset == 3'd3;
  assign pup2  = preset == 3'd4;

endmodule

// Register port on reg_clk, with the code and status handed over from the logic clock.
`timescale 1ps / 1ps

module ctrl_regs (
  input  logic       reg_clk,
  input  logic       reg_rst_n,
  input  logic       reg_we,
  input  logic       reg_re,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] code,
  input  logic [1:0] state,
  input  logic       phase_locked,
  input  logic       duty_locked,
  input  logic       lol_toggle,
  input  logic       oor,
  output logic [2:0] preset,
  output logic       fast_lock,
  output logic       preset_toggle,
  output logic [7:0] freq_min,
  output logic [7:0] freq_max,
  output logic       lol
);

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] CODE     = 3'd1;
  localparam logic [2:0] STATUS   = 3'd2;
  localparam logic [2:0] FREQ_MIN = 3'd3;
  localparam logic [2:0] FREQ_MAX = 3'd4;

  // CODE AND STATE HANDSHAKE
  // The logic side copies code and state when the request toggles and answers with the
  // same toggle; the copy holds until the next request, so the reg_clk side never reads a
  // word while it changes.
  logic       request;
  logic       request_seen;
  logic       answer;
  logic       answer_seen;
  logic [6:0] code_held;
  logic [1:0] state_held;
  logic [6:0] code_read;
  logic [1:0] state_read;

  ctrl_sync request_sync (.clk, .rst_n, .d(request), .q(request_seen));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      answer     <= 1'b0;
      code_held  <= '0;
      state_held <= '0;
    end else if (request_seen != answer) begin
      answer     <= request_seen;
      code_held  <= code;
      state_held <= state;
    end

  ctrl_sync answer_sync (.clk(reg_clk), .rst_n(reg_rst_n), .d(answer), .q(answer_seen));

  always_ff @(posedge reg_clk or negedge reg_rst_n)
    if (!reg_rst_n) begin
      request    <= 1'b0;
      code_read  <= '0;
      state_read <= '0;
    end else if (answer_seen == request) begin
      request    <= !request;
      code_read  <= code_held;
      state_read <= state_held;
    end

  // FLAGS
  // lol is set by a loss of lock in the logic domain, or by oor rising while the loops were
  // locked, because a stopped clock freezes the logic that would see it.
  logic phase_seen;
  logic duty_seen;
  logic locked_seen;
  logic lol_seen;
  logic lol_last;
  logic oor_last;
  logic clear_lol;

  // Each flop crosses on its own and the AND follows the synchroniser, because a gate ahead of
  // it could glitch when both flags change on one edge.
  ctrl_sync #(.WIDTH(3)) flag_sync (.clk(reg_clk), .rst_n(reg_rst_n),
                                    .d({phase_locked, duty_locked, lol_toggle}),
                                    .q({phase_seen, duty_seen, lol_seen}));

  assign locked_seen = phase_seen && duty_seen;

  assign clear_lol = reg_re && (reg_addr == STATUS);

  always_ff @(posedge reg_clk or negedge reg_rst_n)
    if (!reg_rst_n) begin
      lol_last <= 1'b0;
      oor_last <= 1'b0;
      lol      <= 1'b0;
    end else begin
      lol_last <= lol_seen;
      oor_last <= oor;
      if ((lol_seen != lol_last) || (oor && !oor_last && locked_seen)) lol <= 1'b1;
      else if (clear_lol)                                               lol <= 1'b0;
    end

  // WRITE
  always_ff @(posedge reg_clk or negedge reg_rst_n)
    if (!reg_rst_n) begin
      preset        <= 3'd2;
      fast_lock     <= 1'b1;
      preset_toggle <= 1'b0;
      freq_min      <= 8'd0;
      freq_max      <= 8'd255;
    end else if (reg_we) begin
      case (reg_addr)
        CTRL: begin
          preset        <= (reg_wdata[2:0] > 3'd4) ? preset : reg_wdata[2:0];
          fast_lock     <= reg_wdata[3];
          preset_toggle <= !preset_toggle;
        end
        FREQ_MIN: freq_min <= reg_wdata;
        FREQ_MAX: freq_max <= reg_wdata;
        default: ;
      endcase
    end

  // READ
  always_ff @(posedge reg_clk or negedge reg_rst_n)
    if (!reg_rst_n) begin
      reg_rdata <= '0;
    end else if (reg_re) begin
      case (reg_addr)
        CTRL:     reg_rdata <= {4'd0, fast_lock, preset};
        CODE:     reg_rdata <= {1'b0, code_read};
        STATUS:   reg_rdata <= {1'b0, 1'b0, state_read, duty_seen, oor, lol, locked_seen && !oor};
        FREQ_MIN: reg_rdata <= freq_min;
        FREQ_MAX: reg_rdata <= freq_max;
        default:  reg_rdata <= '0;
      endcase
    end

endmodule

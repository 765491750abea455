// Coarse search, voted fine tracking, lock and loss of lock on the logic clock.
`timescale 1ps / 1ps

module ctrl_track #(
  parameter int DROP = 3,          // stale samples after a fine move, from the measured decision latency
  parameter int SEARCH_DROP = 4,   // a search step every eight logic cycles
  parameter int QUALIFY = 8,       // updates before lock from cold
  parameter int REQUALIFY = 2,     // updates before lock after standby exit on a trusted code
  parameter int DUTY_SETTLE = 32   // logic cycles of win before the duty counts as locked
) (
  input  logic       clk,
  input  logic       rst_n,          // released synchronously by the caller
  input  logic       stby,
  input  logic       dec,
  input  logic       win,
  input  logic       oor,            // reg_clk domain
  input  logic       preset_toggle,  // reg_clk domain, toggles on a CTRL write
  output logic [6:0] code,
  output logic       ld,
  output logic       phase_locked,
  output logic       duty_locked,
  output logic [1:0] state,
  output logic       lol_toggle
);

  localparam logic [1:0] START       = 2'd0;
  localparam logic [1:0] SEARCH_HIGH = 2'd1;
  localparam logic [1:0] SEARCH_LOW  = 2'd2;
  localparam logic [1:0] TRACK       = 2'd3;

  // INPUTS
  // dec comes from the detector's retiming flop on the reference clock, which is locked to
  // clk, so one flop takes it at a fixed phase whose margin the loop bench measures.
  logic dec_sample;
  logic short_line;
  logic win_inside;
  logic oor_seen;
  logic oor_last;
  logic preset_seen;
  logic preset_last;
  logic oor_change;
  logic preset_change;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dec_sample  <= 1'b0;
      oor_last    <= 1'b0;
      preset_last <= 1'b0;
    end else begin
      dec_sample  <= dec;
      oor_last    <= oor_seen;
      preset_last <= preset_seen;
    end

  ctrl_sync win_sync (.clk, .rst_n, .d(win), .q(win_inside));
  ctrl_sync oor_sync (.clk, .rst_n, .d(oor), .q(oor_seen));
  ctrl_sync preset_sync (.clk, .rst_n, .d(preset_toggle), .q(preset_seen));

  assign short_line    = dec_sample;
  assign oor_change    = oor_seen != oor_last;
  assign preset_change = preset_seen != preset_last;

  // STANDBY RESUME
  // running is cleared without a clock, because the logic clock is already stopped while
  // stby is high, so the first edge after standby or reset sees resume high.
  logic clear_n;
  logic running;
  logic resume;

  assign clear_n = rst_n && !stby;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) running <= 1'b0;
    else          running <= 1'b1;

  assign resume = !running;

  // VOTE
  logic [2:0] drop_count;
  logic [1:0] sample_count;
  logic [2:0] high_count;
  logic [2:0] high_next;
  logic       vote_done;
  logic       vote_short;
  logic       vote_long;

  assign high_next  = high_count + {2'b00, short_line};
  assign vote_done  = (drop_count == 3'd0) && (sample_count == 2'd3);
  assign vote_short = vote_done && (high_next >= 3'd3);
  assign vote_long  = vote_done && (high_next <= 3'd1);

  // SEQUENCE
  // Phase one of the search raises the coarse code until the line reads short, phase two
  // until it reads long, and tracking starts one coarse step back from there.
  logic searching;
  logic search_step;
  logic search_found;
  logic move_up;
  logic move_down;
  logic same_way;
  logic code_end;
  logic loss;
  logic restart;
  logic code_change;

  assign searching    = (state == SEARCH_HIGH) || (state == SEARCH_LOW);
  assign search_found = (state == SEARCH_LOW) && vote_long;
  assign search_step  = searching && vote_done && !search_found;
  assign move_up      = (state == TRACK) && vote_short;
  assign move_down    = (state == TRACK) && vote_long;
  assign code_end     = (search_step && code[6:3] == 4'hf) || (move_up && code == 7'd127) ||
                        (move_down && code == 7'd0);
  assign restart      = code_end || loss || oor_change;
  assign code_change  = restart || search_found || search_step || move_up || move_down || (state == START);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= START;
      code  <= 7'd0;
    end else if (state == START) begin
      state <= SEARCH_HIGH;
    end else if (restart) begin
      state <= SEARCH_HIGH;
      code  <= 7'd0;
    end else if (search_found) begin
      state <= TRACK;
      code  <= (code >= 7'd8) ? code - 7'd8 : 7'd0;
    end else if (search_step) begin
      if (state == SEARCH_HIGH && vote_short) state <= SEARCH_LOW;
      code <= code + 7'd8;
    end else if (move_up) begin
      code <= code + 7'd1;
    end else if (move_down) begin
      code <= code - 7'd1;
    end

  // Every code change, the minimum code after reset included, starts a fresh vote behind the
  // samples it makes stale.
  logic tracking_next;

  assign tracking_next = ((state == TRACK) && !restart) || search_found;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      drop_count   <= 3'(SEARCH_DROP);
      sample_count <= 2'd0;
      high_count   <= 3'd0;
    end else if (resume || code_change) begin
      drop_count   <= tracking_next ? 3'(DROP) : 3'(SEARCH_DROP);
      sample_count <= 2'd0;
      high_count   <= 3'd0;
    end else if (drop_count != 3'd0) begin
      drop_count <= drop_count - 3'd1;
    end else begin
      sample_count <= sample_count + 2'd1;
      high_count   <= vote_done ? 3'd0 : high_next;
    end

  // CODE LOAD
  // ld rises one cycle after the code moves and stays high one cycle, so the bus is steady
  // from a cycle before ld to a cycle after it.
  logic load_pending;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      load_pending <= 1'b0;
      ld           <= 1'b0;
    end else begin
      load_pending <= code_change;
      ld           <= load_pending;
    end

  // LOCK QUALIFICATION
  // An update counts unless it is the second of two moves the same way. After standby exit
  // a code that held lock before is trusted and needs only REQUALIFY updates.
  logic       last_up;
  logic       moved_before;
  logic [3:0] update_count;
  logic [1:0] run_count;
  logic       trusted;
  logic       qualified;

  assign same_way  = moved_before && (move_up == last_up);
  assign loss      = phase_locked && (move_up || move_down) && same_way && (run_count == 2'd2);
  assign qualified = (state == TRACK) && !resume && !oor_seen && !restart &&
                     (update_count >= (trusted ? 4'(REQUALIFY) : 4'(QUALIFY)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_up      <= 1'b0;
      moved_before <= 1'b0;
      update_count <= 4'd0;
      run_count    <= 2'd0;
    end else if (resume || state != TRACK || restart) begin
      moved_before <= 1'b0;
      update_count <= 4'd0;
      run_count    <= 2'd0;
    end else if (vote_done) begin
      if (move_up || move_down) begin
        last_up      <= move_up;
        moved_before <= 1'b1;
        run_count    <= same_way ? ((run_count == 2'd3) ? 2'd3 : run_count + 2'd1) : 2'd0;
      end
      if ((move_up || move_down) && same_way) update_count <= 4'd0;
      else if (update_count != 4'hf)          update_count <= update_count + 4'd1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)         trusted <= 1'b0;
    else if (restart)   trusted <= 1'b0;
    else if (qualified) trusted <= 1'b1;

  // stby drops lock without a clock.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)       phase_locked <= 1'b0;
    else if (restart)   phase_locked <= 1'b0;
    else if (qualified) phase_locked <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    lol_toggle <= 1'b0;
    else if (loss) lol_toggle <= !lol_toggle;

  // DUTY LOCKED
  // The window comparators must say inside for longer than the duty loop's slowest settling
  // from the window edge, because inside the window the duty can still be several percent off.
  localparam int DUTY_WIDTH = $clog2(DUTY_SETTLE + 1);

  logic [DUTY_WIDTH-1:0] duty_count;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)
      duty_count <= '0;
    else if (resume || preset_change || oor_change || restart || !win_inside)
      duty_count <= '0;
    else if (duty_count != DUTY_WIDTH'(DUTY_SETTLE))
      duty_count <= duty_count + 1'b1;

  assign duty_locked = duty_count == DUTY_WIDTH'(DUTY_SETTLE);

endmodule

// Delay-code controller of the strobe DLL: voted fine tracking, code load and lock.
`timescale 1ps / 1ps

module ctrl #(
  parameter logic [6:0] INIT_CODE = 7'd64,  // preset master and slave code
  parameter int DROP = 3,                    // stale samples dropped after a move
  parameter int QUALIFY = 8                  // updates before lock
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

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // DECISION RETIMING
  // dec comes from the detector's retiming flop on the reference clock, which is locked to
  // clk, so one flop on clk takes it at a fixed phase. The loop bench measures that phase
  // margin at every corner; win comes from the duty loop's comparators and is synchronised.
  logic       dec_sample;
  logic [1:0] win_sync;
  logic       short_line;
  logic       duty_in_window;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dec_sample <= 1'b0;
      win_sync   <= 2'b00;
    end else begin
      dec_sample <= dec;
      win_sync   <= {win_sync[0], win};
    end

  assign short_line = dec_sample;
  assign duty_in_window = win_sync[1];

  // STANDBY RESUME
  // running is cleared without a clock, because the logic clock is already stopped while
  // stby is high, so the first edge after standby or reset sees resume high.
  logic clear_n;
  logic running;
  logic resume;

  assign clear_n = reset_n && !stby;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) running <= 1'b0;
    else          running <= 1'b1;

  assign resume = !running;

  // VOTE
  localparam int DROP_WIDTH = $clog2(DROP + 2);

  logic [DROP_WIDTH-1:0] drop_count;
  logic [1:0]            sample_count;
  logic [2:0]            high_count;
  logic [2:0]            high_next;
  logic                  vote_done;
  logic                  move_up;
  logic                  move_down;

  assign high_next = high_count + {2'b00, short_line};
  assign vote_done = (drop_count == '0) && (sample_count == 2'd3);
  assign move_up   = vote_done && (high_next >= 3'd3) && (code_m != 7'd127);
  assign move_down = vote_done && (high_next <= 3'd1) && (code_m != 7'd0);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      drop_count   <= DROP_WIDTH'(DROP);
      sample_count <= 2'd0;
      high_count   <= 3'd0;
    end else if (resume || move_up || move_down) begin
      drop_count   <= DROP_WIDTH'(DROP);
      sample_count <= 2'd0;
      high_count   <= 3'd0;
    end else if (drop_count != '0) begin
      drop_count <= drop_count - 1'b1;
    end else begin
      sample_count <= sample_count + 2'd1;
      high_count   <= vote_done ? 3'd0 : high_next;
    end

  // CODE AND LOAD STROBE
  // ld rises one cycle after the code moves and stays high one cycle, so the bus
  // is steady from a cycle before ld to a cycle after it (the next move is at
  // least DROP + 4 cycles away).
  logic load_pending;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code_m       <= INIT_CODE;
      load_pending <= 1'b0;
      ld           <= 1'b0;
    end else begin
      if (move_up)   code_m <= code_m + 7'd1;
      if (move_down) code_m <= code_m - 7'd1;
      load_pending <= move_up || move_down;
      ld           <= load_pending;
    end

  assign code_s = code_m;

  // LOCK
  logic       last_up;
  logic       moved_before;
  logic [3:0] update_count;
  logic [1:0] run_count;
  logic       same_way;
  logic       qualified;

  assign same_way  = moved_before && (move_up == last_up);
  assign qualified = (update_count >= 4'(QUALIFY)) && duty_in_window && !resume;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      last_up      <= 1'b0;
      moved_before <= 1'b0;
      update_count <= 4'd0;
      run_count    <= 2'd0;
    end else if (resume) begin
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

  // Four moves in a row one way drop lock, and stby drops it without a clock.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)                                        lock <= 1'b0;
    else if (vote_done && same_way && run_count == 2'd2 &&
             (move_up || move_down))                     lock <= 1'b0;
    else if (qualified)                                  lock <= 1'b1;

  // DUTY PRESET AND FAST LOCK
  // Reset values only until the register port writes them.
  logic [2:0] duty_preset;  // 0..4: 45, 47.5, 50, 52.5, 55 %
  logic       fast_lock;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      duty_preset <= 3'd2;
      fast_lock   <= 1'b1;
    end else begin
      duty_preset <= duty_preset;
      fast_lock   <= fast_lock;
    end

  assign fl_en = fast_lock;
  assign pdn2  = (duty_preset == 3'd0);
  assign pdn1  = (duty_preset == 3'd1);
  assign pup1  = (duty_preset == 3'd3);
  assign pup2  = (duty_preset == 3'd4);

endmodule

// Input clock monitor: logic-clock cycles counted over a window of reg_clk cycles, with a stopped-clock watchdog.
`timescale 1ps / 1ps

module ctrl_monitor #(
  parameter int WINDOW = 64,   // reg_clk cycles a window
  parameter int TIMEOUT = 32   // reg_clk cycles allowed for the count after a window
) (
  input  logic       clk,
  input  logic       clear_n,    // logic-clock reset, also low through standby
  input  logic       reg_clk,
  input  logic       reg_rst_n,
  input  logic       stby,
  input  logic [7:0] freq_min,
  input  logic [7:0] freq_max,
  output logic       oor
);

  // LOGIC-CLOCK SIDE
  // The window's ends arrive as the edges of gate. The synchroniser resets high, so a
  // window already open when standby or reset ends is never counted, and a window is
  // reported whole only when its opening edge was seen.
  logic        gate;
  logic        gate_seen;
  logic        gate_last;
  logic        counting;
  logic [10:0] count;
  logic [7:0]  held;
  logic        held_whole;
  logic        ack;

  ctrl_sync #(.RESET(1'b1)) gate_sync (.clk, .rst_n(clear_n), .d(gate), .q(gate_seen));

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      gate_last  <= 1'b1;
      counting   <= 1'b0;
      count      <= '0;
      held       <= '0;
      held_whole <= 1'b0;
      ack        <= 1'b0;
    end else begin
      gate_last <= gate_seen;
      if (gate_seen && !gate_last) begin
        counting <= 1'b1;
        count    <= '0;
        ack      <= 1'b0;
      end else if (!gate_seen && gate_last) begin
        counting   <= 1'b0;
        held       <= count[10:3];
        held_whole <= counting;
        ack        <= 1'b1;
      end else if (counting && count != '1) begin
        count <= count + 1'b1;
      end
    end

  // REG_CLK SIDE
  // held and held_whole change only when ack rises, so they are steady when the synchronised
  // ack is seen. started records that ack fell during this window, so an ack left high by a
  // stopped clock is never taken as fresh. A count normally arrives a few cycles after the
  // window, far inside TIMEOUT, so a clock stopped by standby has reached stby_seen long before.
  localparam logic [1:0] IDLE  = 2'd0;
  localparam logic [1:0] COUNT = 2'd1;
  localparam logic [1:0] WAIT  = 2'd2;

  logic       ack_seen;
  logic       stby_seen;
  logic [1:0] phase;
  logic [6:0] timer;
  logic       started;

  ctrl_sync ack_sync (.clk(reg_clk), .rst_n(reg_rst_n), .d(ack), .q(ack_seen));
  ctrl_sync stby_sync (.clk(reg_clk), .rst_n(reg_rst_n), .d(stby), .q(stby_seen));

  always_ff @(posedge reg_clk or negedge reg_rst_n)
    if (!reg_rst_n) begin
      phase   <= IDLE;
      gate    <= 1'b0;
      timer   <= '0;
      started <= 1'b0;
      oor     <= 1'b0;
    end else if (stby_seen) begin
      phase <= IDLE;
      gate  <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          phase   <= COUNT;
          gate    <= 1'b1;
          timer   <= '0;
          started <= 1'b0;
        end
        COUNT: begin
          timer <= timer + 7'd1;
          if (!ack_seen) started <= 1'b1;
          if (timer == 7'(WINDOW - 1)) begin
            phase <= WAIT;
            gate  <= 1'b0;
            timer <= '0;
          end
        end
        WAIT: begin
          timer <= timer + 7'd1;
          if (started && ack_seen) begin
            if (held_whole) oor <= (held < freq_min) || (held > freq_max);
            phase <= IDLE;
          end else if (timer == 7'(TIMEOUT - 1)) begin
            oor   <= 1'b1;
            phase <= IDLE;
          end
        end
        default: phase <= IDLE;
      endcase
    end

endmodule

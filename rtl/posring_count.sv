`timescale 1ns / 1ps
module posring_count (
    input  logic        clk,          // clk_ref (gated)
    input  logic        rst_n,
    input  logic        clk_pre,
    input  logic        pre_rst_n,
    input  logic        start,
    input  logic [1:0]  length,       // 0: 64, 1: 1024, 2 and 3: 4096 reference cycles
    input  logic        abort,
    output logic        done,
    output logic [15:0] count,
    output logic        dead          // no answer from clk_pre: count reads 0
);

  localparam logic [4:0] TIMEOUT = 5'd16;

  typedef enum logic [1:0] {IDLE, OPEN, WAIT} phase_t;

  // reference side
  phase_t      phase;
  logic [11:0] left;
  logic [4:0]  waited;
  logic        win;
  logic [1:0]  ack_sync;
  logic        ack_seen;

  // prescaler side
  logic [1:0]  win_sync;
  logic        win_last;
  logic [15:0] tally;
  logic        ack;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= IDLE;
      left     <= '0;
      waited   <= '0;
      win      <= 1'b0;
      ack_sync <= '0;
      ack_seen <= 1'b0;
      done     <= 1'b0;
      count    <= '0;
      dead     <= 1'b0;
    end else begin
      ack_sync <= {ack_sync[0], ack};
      done     <= 1'b0;
      if (phase != WAIT) ack_seen <= ack_sync[1];
      if (abort) begin
        phase <= IDLE;
        win   <= 1'b0;
      end else begin
        case (phase)
          IDLE: if (start) begin
            phase <= OPEN;
            win   <= 1'b1;
            case (length)
              2'd0:    left <= 12'd63;
              2'd1:    left <= 12'd1023;
              default: left <= 12'd4095;
            endcase
          end
          OPEN: begin
            if (left == '0) begin
              phase  <= WAIT;
              win    <= 1'b0;
              waited <= '0;
            end else begin
              left <= left - 12'd1;
            end
          end
          WAIT: begin
            // the tally is read only after the prescaler side has seen the window close
            if (ack_sync[1] != ack_seen) begin
              phase    <= IDLE;
              done     <= 1'b1;
              count    <= tally;
              dead     <= 1'b0;
              ack_seen <= ack_sync[1];
            end else if (waited == TIMEOUT) begin
              phase <= IDLE;
              done  <= 1'b1;
              count <= '0;
              dead  <= 1'b1;
            end else begin
              waited <= waited + 5'd1;
            end
          end
          default: phase <= IDLE;
        endcase
      end
    end
  end

  // window synchroniser and saturating tally
  always_ff @(posedge clk_pre or negedge pre_rst_n) begin
    if (!pre_rst_n) begin
      win_sync <= '0;
      win_last <= 1'b0;
      tally    <= '0;
      ack      <= 1'b0;
    end else begin
      win_sync <= {win_sync[0], win};
      win_last <= win_sync[1];
      if (win_sync[1] && !win_last)
        tally <= 16'd1;
      else if (win_sync[1] && tally != 16'hffff)
        tally <= tally + 16'd1;
      if (!win_sync[1] && win_last)
        ack <= ~ack;
    end
  end

endmodule

// ----------------------------------------------------------------------------
// ddc_fir.sv  serial decimate-by-2 FIR for both rails
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ddc_fir #(
  parameter int IN_WIDTH  = 17,
  parameter int OUT_WIDTH = 16
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        x_valid,
  input  logic signed [IN_WIDTH-1:0]  x_i,
  input  logic signed [IN_WIDTH-1:0]  x_q,
  output logic signed [OUT_WIDTH-1:0] y_i,
  output logic signed [OUT_WIDTH-1:0] y_q,
  output logic                        y_valid
);

  `include "ddc_taps.svh"

  // a full product; sum |h| 2^16 + 2^13 < 2^32 for the committed taps (tools/ddc_taps.py checks it)
  localparam int PRODUCT_WIDTH = IN_WIDTH + 16;
  localparam int ACC_WIDTH     = PRODUCT_WIDTH;
  localparam logic [3:0] LAST  = 4'(TAP_COUNT - 1);
  localparam logic signed [ACC_WIDTH-1:0] HALF = ACC_WIDTH'(1) <<< (TAP_SHIFT - 1);

  logic signed [IN_WIDTH-1:0]      words_i [TAP_COUNT];
  logic signed [IN_WIDTH-1:0]      words_q [TAP_COUNT];
  logic signed [IN_WIDTH-1:0]      operand;
  logic signed [15:0]              coefficient;
  logic signed [PRODUCT_WIDTH-1:0] product;
  logic signed [ACC_WIDTH-1:0]     acc, sum;
  logic signed [OUT_WIDTH-1:0]     rounded;
  logic signed [OUT_WIDTH-1:0]     held_i;
  logic [3:0]                      index;
  logic                            second, busy, rail_q;
  logic                            turn_i, turn_q;

  // One multiplier serves both rails, I first and then Q. Each history turns
  // once while its rail is summed, so word 0 always holds the next operand and
  // the taps are taken in the order 0, 10, 9, ..., 1.
  assign coefficient = tap(index);
  assign operand     = rail_q ? words_q[0] : words_i[0];
  assign product     = coefficient * operand;
  assign sum         = acc + product;
  assign rounded     = OUT_WIDTH'((sum + HALF) >>> TAP_SHIFT);
  assign turn_i      = busy && !rail_q;
  assign turn_q      = busy && rail_q;

  // input histories, newest word first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < TAP_COUNT; k++) begin
        words_i[k] <= '0;
        words_q[k] <= '0;
      end
    end else begin
      if (x_valid || turn_i) begin
        words_i[0] <= x_valid ? x_i : words_i[TAP_COUNT-1];
        for (int k = 1; k < TAP_COUNT; k++) words_i[k] <= words_i[k-1];
      end
      if (x_valid || turn_q) begin
        words_q[0] <= x_valid ? x_q : words_q[TAP_COUNT-1];
        for (int k = 1; k < TAP_COUNT; k++) words_q[k] <= words_q[k-1];
      end
    end
  end

  // one tap a clock after every second word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      second  <= 1'b0;
      busy    <= 1'b0;
      rail_q  <= 1'b0;
      index   <= '0;
      acc     <= '0;
      held_i  <= '0;
      y_i     <= '0;
      y_q     <= '0;
      y_valid <= 1'b0;
    end else begin
      y_valid <= 1'b0;
      if (x_valid) begin
        second <= !second;
        if (second) begin
          busy   <= 1'b1;
          rail_q <= 1'b0;
          index  <= '0;
          acc    <= '0;
        end
      end else if (busy) begin
        index <= (index == '0) ? LAST : index - 4'd1;
        if (index == 4'd1) begin
          acc    <= '0;
          rail_q <= 1'b1;
          if (rail_q) begin
            busy    <= 1'b0;
            y_i     <= held_i;
            y_q     <= rounded;
            y_valid <= 1'b1;
          end else
            held_i <= rounded;
        end else
          acc <= sum;
      end
    end
  end

endmodule

// ----------------------------------------------------------------------------
// ddc_cic.sv  third-order CIC decimator, one rail
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ddc_cic #(
  parameter int WIDTH = 17
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    dump,
  input  logic signed [1:0]       x,
  output logic signed [WIDTH-1:0] y,
  output logic                    y_valid
);

  logic signed [WIDTH-1:0] integ1, integ2, integ3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;

  // integrators at fs; 2 + 3 log2(32) bits, so wrap-around is exact
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + {{(WIDTH-2){x[1]}}, x};
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // combs at fs/32
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1  <= '0;
      delay2  <= '0;
      delay3  <= '0;
      y       <= '0;
      y_valid <= 1'b0;
    end else begin
      y_valid <= dump;
      if (dump) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        y      <= comb3;
      end
    end
  end

endmodule

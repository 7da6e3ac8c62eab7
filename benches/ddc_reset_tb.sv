// ----------------------------------------------------------------------------
// ddc_reset_tb.sv  unknown output bits of the mixer after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ddc_reset_tb;

  localparam real HALF_PERIOD = 274.725;
  localparam int  FIRST_EDGE  = 3;
  localparam int  SHOWN       = 5;

  logic               clk = 1'b0;
  logic               rst_n = 1'bx;
  logic               din = 1'bx;
  logic signed [15:0] i_out, q_out;
  logic               valid;
  logic [32:0]        outputs;

  `include "ddc_stimulus.svh"

  int          unknown, checks, bad_checks;

  ddc dut (
    .CLK   (clk),
    .RST_N (rst_n),
    .DIN   (din),
    .I_OUT (i_out),
    .Q_OUT (q_out),
    .VALID (valid)
  );

  always #(HALF_PERIOD) clk = !clk;

  assign outputs = {valid, q_out, i_out};

  task automatic count_unknown(input string moment);
    int here;
    here = 0;
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) here++;
    if (here > 0 && bad_checks < SHOWN)
      $display("ddc_reset_tb: %0d unknown output bits %s", here, moment);
    if (here > 0) bad_checks++;
    unknown += here;
    checks++;
  endtask

  initial begin
    read_stream("ddc_reset_tb");
    unknown = 0;
    checks = 0;
    bad_checks = 0;

    // registers unknown, reset and DIN unknown
    repeat (4) @(posedge clk);

    // asserted between edges, with no clock edge before the first check
    #(HALF_PERIOD / 3) rst_n = 1'b0;
    #1 count_unknown("just after RST_N fell");
    repeat (4) begin
      @(negedge clk);
      count_unknown("while RST_N is low");
    end

    // released between edges; DIN stays unknown until sample 0 is driven
    @(negedge clk) rst_n = 1'b1;
    for (int edge_count = 1; edge_count < samples + FIRST_EDGE; edge_count++) begin
      @(posedge clk);
      @(negedge clk);
      count_unknown($sformatf("after edge %0d of the release", edge_count));
      if (edge_count + 1 >= FIRST_EDGE)
        din = bits[edge_count + 1 - FIRST_EDGE];
    end

    $display("ddc_reset_tb: checks %0d", checks);
    $display("ddc_reset_tb: unknown_bits %0d", unknown);
    $finish;
  end

endmodule

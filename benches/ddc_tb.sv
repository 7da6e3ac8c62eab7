// ----------------------------------------------------------------------------
// ddc_tb.sv  self-checking testbench of the mixer against its model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ddc_tb;

  localparam real HALF_PERIOD = 274.725;
  localparam int  MAX_WORDS   = 1024;
  localparam int  FIRST_EDGE  = 3;
  localparam int  SHOWN       = 5;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               din;
  logic signed [15:0] i_out, q_out;
  logic               valid;

  `include "ddc_stimulus.svh"

  int          word_edge [MAX_WORDS];
  int          word_i [MAX_WORDS];
  int          word_q [MAX_WORDS];
  int          expected, next, failures, file, status, sample;
  string       words_file;

  ddc dut (
    .CLK   (clk),
    .RST_N (rst_n),
    .DIN   (din),
    .I_OUT (i_out),
    .Q_OUT (q_out),
    .VALID (valid)
  );

  always #(HALF_PERIOD) clk = !clk;

  task automatic fail(input string text);
    if (failures < SHOWN) $display("ddc_tb: %s", text);
    failures++;
  endtask

  initial begin
    // stimulus and the model's words
    read_stream("ddc_tb");
    if (!$value$plusargs("words=%s", words_file)) begin
      $display("ddc_tb: error: +words is required");
      $finish;
    end
    file = $fopen(words_file, "r");
    if (file == 0) begin
      $display("ddc_tb: error: cannot open %s", words_file);
      $finish;
    end
    expected = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d\n", word_edge[expected], word_i[expected], word_q[expected]);
      if (status == 3) expected++;
      else if (status != -1) begin
        $display("ddc_tb: error: unreadable line %0d of %s", expected + 1, words_file);
        $finish;
      end
    end
    $fclose(file);
    $display("ddc_tb: expected %0d", expected);

    // reset, released between edges
    failures = 0;
    next = 0;
    din = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // sample n is taken at rising edge n + FIRST_EDGE after the release
    for (int edge_count = 1; edge_count < samples + FIRST_EDGE; edge_count++) begin
      @(posedge clk);
      @(negedge clk);
      sample = edge_count - FIRST_EDGE;
      if (valid !== 1'b0 && valid !== 1'b1)
        fail($sformatf("VALID is %b after sample edge %0d", valid, sample));
      if (valid === 1'b1) begin
        if (next < expected && word_edge[next] == sample) begin
          if (i_out !== 16'(word_i[next]) || q_out !== 16'(word_q[next]))
            fail($sformatf("word %0d after edge %0d: %0d %0d, model %0d %0d",
                           next, sample, i_out, q_out, word_i[next], word_q[next]));
          next++;
        end else
          fail($sformatf("extra VALID after sample edge %0d", sample));
      end else if (next < expected && word_edge[next] == sample) begin
        fail($sformatf("word %0d missed at sample edge %0d", next, sample));
        next++;
      end
      din = (sample + 1 >= 0 && sample + 1 < samples) ? bits[sample + 1] : 1'b0;
    end
    if (next < expected) begin
      $display("ddc_tb: %0d words of the model were never reached", expected - next);
      failures += expected - next;
    end

    $display("ddc_tb: failures %0d", failures);
    $finish;
  end

endmodule

// ----------------------------------------------------------------------------
// ddc.sv  decimating mixer from the bitstream to baseband
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ddc (
  input  logic               CLK,
  input  logic               RST_N,
  input  logic               DIN,
  output logic signed [15:0] I_OUT,
  output logic signed [15:0] Q_OUT,
  output logic               VALID
);

  logic [1:0]        reset_sync;
  logic              run;
  logic [4:0]        count;
  logic signed [1:0] i_rail, q_rail;
  logic signed [16:0] cic_i, cic_q;
  logic              cic_valid_i, cic_valid_q;

  // asynchronous assert, synchronous release
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // rotation phase and CIC decimation from one counter
  always_ff @(posedge CLK or negedge run) begin
    if (!run) count <= '0;
    else      count <= count + 5'd1;
  end

  ddc_rotate rotate (
    .din    (DIN),
    .phase  (count[1:0]),
    .i_rail (i_rail),
    .q_rail (q_rail)
  );

  ddc_cic cic_i_rail (
    .clk     (CLK),
    .rst_n   (run),
    .dump    (count == 5'd31),
    .x       (i_rail),
    .y       (cic_i),
    .y_valid (cic_valid_i)
  );

  ddc_cic cic_q_rail (
    .clk     (CLK),
    .rst_n   (run),
    .dump    (count == 5'd31),
    .x       (q_rail),
    .y       (cic_q),
    .y_valid (cic_valid_q)
  );

  ddc_fir fir (
    .clk     (CLK),
    .rst_n   (run),
    .x_valid (cic_valid_i & cic_valid_q),
    .x_i     (cic_i),
    .x_q     (cic_q),
    .y_i     (I_OUT),
    .y_q     (Q_OUT),
    .y_valid (VALID)
  );

endmodule

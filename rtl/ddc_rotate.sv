// ----------------------------------------------------------------------------
// ddc_rotate.sv  fs/4 rotation of the bitstream
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ddc_rotate (
  input  logic              din,
  input  logic [1:0]        phase,
  output logic signed [1:0] i_rail,
  output logic signed [1:0] q_rail
);

  logic signed [1:0] d;

  assign d = din ? 2'sd1 : -2'sd1;

  // multiply by exp(-j pi n / 2)
  always_comb begin
    case (phase)
      2'd0: begin i_rail =  d;  q_rail = '0;  end
      2'd1: begin i_rail = '0;  q_rail = -d;  end
      2'd2: begin i_rail = -d;  q_rail = '0;  end
      default: begin i_rail = '0;  q_rail =  d;  end
    endcase
  end

endmodule

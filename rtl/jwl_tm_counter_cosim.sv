`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first element as the most significant bit
module jwl_tm_counter_cosim (
    input  logic [3:0]  pins_in,
    output logic [10:0] pins_out
);

  jwl_tm_counter counter (
      .RCLK (pins_in[3]),
      .TCLK (pins_in[2]),
      .RST_N(pins_in[1]),
      .TEST (pins_in[0]),
      .CODE (pins_out[9:0]),
      .VALID(pins_out[10])
  );

endmodule

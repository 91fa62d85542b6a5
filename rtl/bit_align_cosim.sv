// Co-simulation wrapper
`timescale 1ns / 1ps

// ngspice's d_cosim maps one input vector and one output vector.
module bit_align_cosim (
    input  logic [8:0] stimulus,
    output logic [7:0] response
);

  bit_align align (
      .clk  (stimulus[8]),
      .rst_n(stimulus[7]),
      .bits (stimulus[6:0]),
      .code (response[6:0]),
      .valid(response[7])
  );

endmodule

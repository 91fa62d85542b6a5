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

  // report progress on each rising edge of clk_logic, one line a period
  always @(posedge stimulus[8])
    $display("convert: %0.1f us simulated, code %0d", $realtime / 1000.0, response[6:0]);

endmodule

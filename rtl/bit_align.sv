// Decision alignment
`timescale 1ns / 1ps

module bit_align (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] bits,
    output logic [6:0] code,
    output logic       valid
);

  // bits[6] is stage 1 (MSB), bits[0] is stage 7
  logic       stage1_q1, stage1_q2, stage1_q3;
  logic       stage3_q1, stage3_q2;
  logic       stage5_q1;
  logic       stage2_neg, stage4_neg, stage6_neg;
  logic       stage2_q1, stage2_q2;
  logic       stage4_q1;
  logic [2:0] fill;

  // capture even-stage decisions on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage2_neg <= 1'b0;
      stage4_neg <= 1'b0;
      stage6_neg <= 1'b0;
    end else begin
      stage2_neg <= bits[5];
      stage4_neg <= bits[3];
      stage6_neg <= bits[1];
    end
  end

  // capture odd-stage decisions and delay every bit to the fifth rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {stage1_q1, stage1_q2, stage1_q3} <= 3'b0;
      {stage3_q1, stage3_q2} <= 2'b0;
      stage5_q1 <= 1'b0;
      {stage2_q1, stage2_q2} <= 2'b0;
      stage4_q1 <= 1'b0;
      code <= 7'd0;
      fill <= 3'd0;
      valid <= 1'b0;
    end else begin
      stage1_q1 <= bits[6];
      stage1_q2 <= stage1_q1;
      stage1_q3 <= stage1_q2;
      stage3_q1 <= bits[4];
      stage3_q2 <= stage3_q1;
      stage5_q1 <= bits[2];
      stage2_q1 <= stage2_neg;
      stage2_q2 <= stage2_q1;
      stage4_q1 <= stage4_neg;
      code <= {stage1_q3, stage2_q2, stage3_q2, stage4_q1, stage5_q1, stage6_neg, bits[0]};

      // flag the first code whose stage 1 decision was captured after reset
      if (fill != 3'd4) fill <= fill + 3'd1;
      valid <= (fill >= 3'd3);
    end
  end

endmodule

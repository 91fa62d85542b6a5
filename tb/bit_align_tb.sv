// Bit alignment testbench
`timescale 1ns / 1ps

module bit_align_tb;

  localparam int PERIOD = 500;
  localparam int SAMPLES = 400;
  localparam int LATENCY = 5;
  localparam int DECISION_DELAY = 12;

  logic       clk;
  logic       rst_n;
  logic [6:0] bits;
  logic [6:0] code;
  logic       valid;
  logic [6:0] sampled[SAMPLES];
  int         failures;
  int         unknown_outputs;
  int         checked;
  int         rising_edges;
  int         seed;

  bit_align dut (.clk(clk), .rst_n(rst_n), .bits(bits), .code(code), .valid(valid));

  // p1 buffered: high 0 to 225 ns of each period
  initial begin
    clk = 1'b0;
    forever begin
      clk = 1'b1;
      #225 clk = 1'b0;
      #275;
    end
  end

  // draw the samples with a fixed seed
  initial begin
    seed = 20261220;
    for (int n = 0; n < SAMPLES; n++) sampled[n] = 7'($urandom(seed));
  end

  // drive each stage decision as the comparators would
  // sample n is taken at n*T + 475; stage k decides at the end of its phase
  for (genvar stage = 1; stage <= 7; stage++) begin : decisions
    initial begin
      bits[7-stage] = 1'b0;
      #(PERIOD + 225 + (stage - 1) * 250 + DECISION_DELAY);
      for (int n = 0; n < SAMPLES; n++) begin
        bits[7-stage] = sampled[n][7-stage];
        #PERIOD;
      end
    end
  end

  // reset test: outputs must be known from the first assertion on
  initial begin
    rst_n = 1'b1;
    #30 rst_n = 1'b0;
    #1;
    if ((^{code, valid}) === 1'bx) begin
      unknown_outputs++;
      $display("reset: unknown output %b %b while reset is asserted", code, valid);
    end
    #(3 * PERIOD) rst_n = 1'b1;
  end

  always @(clk) begin
    #1;
    if ($time > 31 && (^{code, valid}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output at %0t ns: code %b valid %b", $time, code, valid);
    end
  end

  // compare each code with the sample taken five rising edges earlier
  // the rising edge at m*T carries sample m - LATENCY
  int sample_index;

  always @(posedge clk) begin
    rising_edges++;
    #2;
    if (rst_n && valid) begin
      sample_index = $time / PERIOD - LATENCY;
      if (sample_index >= 0 && sample_index < SAMPLES) begin
        checked++;
        if (code !== sampled[sample_index]) begin
          failures++;
          if (failures < 10)
            $display("code %0d at %0t ns, sample %0d was %0d", code, $time, sample_index, sampled[sample_index]);
        end
      end
    end
  end

  // valid rises on the fourth rising edge after reset release
  initial begin
    #(3 * PERIOD + 31);
    repeat (3) begin
      @(posedge clk);
      #2 if (valid !== 1'b0) begin
        failures++;
        $display("valid high too early at %0t ns", $time);
      end
    end
    @(posedge clk);
    #2 if (valid !== 1'b1) begin
      failures++;
      $display("valid still low at %0t ns", $time);
    end
  end

  initial begin
    failures = 0;
    unknown_outputs = 0;
    checked = 0;
    #((SAMPLES + LATENCY + 2) * PERIOD);
    $display("codes checked: %0d", checked);
    if (checked < SAMPLES - 10) begin
      failures++;
      $display("too few codes checked");
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

// Reset test of the logic

`timescale 1ns / 1ps

module tb_reset;

  localparam real    PERIOD = 1000.0;
  localparam integer OUTPUT_BITS = 23;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n;
  logic        start = 1'b0;
  logic        continuous = 1'b0;
  logic        ready = 1'bx;
  logic        bit_in = 1'bx;
  logic [13:0] trip_code = 14'd4000;
  logic [13:0] release_code = 14'd3800;
  wire         enable, run, clk_analog, done, fault, overheat;
  wire  [13:0] result;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  integer samples = 0;
  logic   checking = 1'b0;
  integer failures = 0;

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  gimtherm_logic dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (start),
    .continuous   (continuous),
    .ready        (ready),
    .bit_in       (bit_in),
    .trip_code    (trip_code),
    .release_code (release_code),
    .enable       (enable),
    .run          (run),
    .clk_analog   (clk_analog),
    .result       (result),
    .done         (done),
    .fault        (fault),
    .overheat     (overheat)
  );

  assign outputs = {enable, run, clk_analog, result, done, fault, overheat};

  // Look at every output bit four times a cycle while checking is on.
  always #(PERIOD / 4) begin
    if (checking) begin
      samples = samples + 1;
      for (int index = 0; index < OUTPUT_BITS; index = index + 1) begin
        if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
          if (!unknown[index])
            $display("tb_reset: output bit %0d unknown at %0t", index, $time);
          unknown[index] = 1'b1;
        end
      end
    end
  end

  // A high phase of clk_analog that began before the reset may finish.
  task automatic expect_sleep(input string phase);
    if (enable !== 1'b0 || run !== 1'b0 || done !== 1'b0) begin
      failures = failures + 1;
      $display("tb_reset: FAIL %s: enable %b run %b done %b", phase, enable, run, done);
    end
    if (clock_on)
      @(negedge clk);
    for (int quarter = 1; quarter <= 3; quarter = quarter + 2) begin
      #(PERIOD / 4);
      if (clk_analog !== 1'b0) begin
        failures = failures + 1;
        $display("tb_reset: FAIL %s: clk_analog %b in the cycle after", phase, clk_analog);
      end
      #(PERIOD / 4);
    end
  endtask

  integer count;

  initial begin
    $timeformat(-9, 1, " ns", 1);
    $display("tb_reset: started");

    // power-up reset with the clock stopped and the analog inputs undefined
    clock_on = 1'b0;
    #1 rst_n = 1'b0;
    #2 checking = 1'b1;
    #(3 * PERIOD);
    expect_sleep("reset with the clock stopped");

    // clock running, release off the edge, analog side still undefined
    clock_on = 1'b1;
    #(3 * PERIOD);
    #(0.3 * PERIOD) rst_n = 1'b1;
    #(5 * PERIOD);
    expect_sleep("after reset");
    ready = 1'b0;
    bit_in = 1'b0;
    #(10 * PERIOD);

    // reset in the middle of a conversion
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    #(2.2 * PERIOD) ready = 1'b1;
    repeat (60) @(negedge clk) bit_in = ~bit_in;
    if (run !== 1'b1) begin
      failures = failures + 1;
      $display("tb_reset: FAIL run not high before the second reset");
    end
    #(0.6 * PERIOD) rst_n = 1'b0;
    #(0.1 * PERIOD);
    expect_sleep("reset during a conversion");
    #(2 * PERIOD) rst_n = 1'b1;
    ready = 1'b0;
    #(20 * PERIOD);
    expect_sleep("after the second reset");

    checking = 1'b0;
    count = 0;
    for (int index = 0; index < OUTPUT_BITS; index = index + 1)
      count = count + unknown[index];
    if (samples < 100) begin
      failures = failures + 1;
      $display("tb_reset: FAIL only %0d samples", samples);
    end
    $display("tb_reset: samples %0d", samples);
    $display("tb_reset: unknown_outputs %0d", count);
    $display("tb_reset: failures %0d", failures);
    $display("tb_reset: finished");
    $finish;
  end

endmodule

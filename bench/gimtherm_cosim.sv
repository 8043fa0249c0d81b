// Logic in the conversion transient
`timescale 1ns / 1ps

// d_cosim joins one input vector and one output vector, listed most significant bit first
module gimtherm_cosim (
  input  wire [5:0]  pins_in,
  output wire [19:0] pins_out
);
  wire clk        = pins_in[5];
  wire rst_n      = pins_in[4];
  wire start      = pins_in[3];
  wire continuous = pins_in[2];
  wire ready      = pins_in[1];
  wire bit_in     = pins_in[0];

  wire        enable, run, clk_analog, done, fault, overheat;
  wire [13:0] result;

  // trip near 130 C and release near 120 C, from the frontend bench at tt
  gimtherm_logic logic_under_test (
    .clk(clk), .rst_n(rst_n), .start(start), .continuous(continuous), .ready(ready),
    .bit_in(bit_in), .trip_code(14'd4014), .release_code(14'd3907),
    .enable(enable), .run(run), .clk_analog(clk_analog), .result(result),
    .done(done), .fault(fault), .overheat(overheat)
  );

  assign pins_out = {enable, run, clk_analog, done, fault, overheat, result};

  // log every result, fault and ready edge for the bench
  integer log_file;
  initial log_file = $fopen("logic.log", "w");

  always @(posedge done) begin
    #1 $fdisplay(log_file, "done %0.3f result %0d overheat %0d", $realtime, result, overheat);
    $fflush(log_file);
  end

  always @(posedge fault) begin
    $fdisplay(log_file, "fault %0.3f", $realtime);
    $fflush(log_file);
  end

  always @(ready) begin
    $fdisplay(log_file, "ready %0.3f %0d", $realtime, ready);
    $fflush(log_file);
  end

  always @(run) begin
    $fdisplay(log_file, "run %0.3f %0d", $realtime, run);
    $fflush(log_file);
  end
endmodule

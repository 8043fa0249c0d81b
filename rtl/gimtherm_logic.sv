// gimtherm sequencer and decimator

module gimtherm_logic (
  input  logic        clk, rst_n, start, continuous, ready, bit_in,
  input  logic [13:0] trip_code, release_code,
  output logic        enable, run, clk_analog,
  output logic [13:0] result,
  output logic        done, fault, overheat
);

  logic last_cycle, clock_on;

  sequencer sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .continuous (continuous),
    .ready      (ready),
    .enable     (enable),
    .clock_on   (clock_on),
    .run        (run),
    .last_cycle (last_cycle),
    .fault      (fault)
  );

  decimator decimator (
    .clk          (clk),
    .rst_n        (rst_n),
    .run          (run),
    .last_cycle   (last_cycle),
    .bit_in       (bit_in),
    .trip_code    (trip_code),
    .release_code (release_code),
    .result       (result),
    .done         (done),
    .overheat     (overheat)
  );

  // The analog clock runs from ready in Wake through Convert and Done.
  clock_gate clock_gate (
    .clk       (clk),
    .enable    (clock_on),
    .clk_gated (clk_analog)
  );

endmodule

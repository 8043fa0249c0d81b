// Analog clock gate

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic clk_gated
);

  logic enable_latched;

  // Latch the enable while clk is low so that the AND never cuts a high phase.
  // The latch has no reset of its own: enable is reset low, and the latch takes it in the
  // first low phase of clk, so a reset truncates no pulse of clk_gated.
  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign clk_gated = clk & enable_latched;

endmodule

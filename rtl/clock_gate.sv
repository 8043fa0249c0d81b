// Analog clock gate

module clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic clk_gated
);

  logic enable_latched;

  // Latch the enable while clk is low so that the AND never cuts a high phase.
  always_latch begin
    if (!rst_n)
      enable_latched = 1'b0;
    else if (!clk)
      enable_latched = enable;
  end

  assign clk_gated = clk & enable_latched;

endmodule

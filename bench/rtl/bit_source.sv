// Ideal second-order bit source

module bit_source (
  input  logic clk,
  input  logic run,
  output logic bit_out
);

  real    vx = 0.41;
  real    vbe = 0.70;
  real    a1 = 0.5;
  real    a2 = 0.5;
  real    k = 1.5;
  real    v1 = 0.0;
  real    v2 = 0.0;
  logic   latch_state = 1'b0;
  logic   running = 1'b0;
  integer count1 = 0;
  integer count2 = 0;
  integer d_reference = 0;

  assign bit_out = latch_state;

  // Integrate the bit held in this cycle, then decide the next one at the cycle's end.
  always @(posedge clk) begin
    if (run) begin
      if (!running) begin
        v1 = 0.0;
        v2 = 0.0;
        count1 = 0;
        count2 = 0;
        running = 1'b1;
      end
      v1 = v1 + a1 * (latch_state ? -vbe : vx);
      v2 = v2 + a2 * v1;
      count1 = count1 + latch_state;
      count2 = count2 + count1;
      d_reference = count2;
      latch_state <= (v2 + k * v1) > 0.0;
    end else begin
      running = 1'b0;
      latch_state <= 1'b0;
    end
  end

endmodule

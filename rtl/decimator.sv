// Counter-cascade decimator

module decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        last_cycle,
  input  logic        bit_in,
  input  logic [13:0] trip_code,
  input  logic [13:0] release_code,
  output logic [13:0] result,
  output logic        done,
  output logic        overheat
);

  logic        bit_sample;
  logic [7:0]  count1, count1_next;
  logic [13:0] count2, count2_next;

  // Sample the bit half a cycle after it settled, at the falling edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      bit_sample <= 1'b0;
    else
      bit_sample <= bit_in;
  end

  assign count1_next = count1 + 8'(bit_sample);
  assign count2_next = count2 + 14'(count1_next);

  // accumulate while run is high
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count1 <= '0;
      count2 <= '0;
    end else if (run) begin
      count1 <= count1_next;
      count2 <= count2_next;
    end else begin
      count1 <= '0;
      count2 <= '0;
    end
  end

  // register the result and the overheat flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result   <= '0;
      done     <= 1'b0;
      overheat <= 1'b0;
    end else begin
      done <= last_cycle;
      if (last_cycle) begin
        result <= count2_next;
        if (count2_next >= trip_code)
          overheat <= 1'b1;
        else if (count2_next <= release_code)
          overheat <= 1'b0;
      end
    end
  end

endmodule

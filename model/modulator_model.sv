// Modulator real-number model
`timescale 1ns / 1ps

module modulator_model (input logic clk, input logic run, output logic bit_out);

  // loop coefficients
  real a1 = 0.5;                  // Cs1 / Cf1
  real a2 = 0.5;                  // Cs2 / Cf2
  real k = 1.5;                   // feed-forward weight of v1 at the comparator

  // inputs from the front end, V
  real vx = 0.25;
  real vbe = 0.68;
  real vcm = 1.65;

  // integrator1 error charge a cycle, C, and its feedback capacitor, F
  real error_charge = 0.0;
  real cf1 = 2.0e-12;

  // ota DC gains, V/V
  real gain1 = 1.0e4;
  real gain2 = 1.0e4;

  // input-referred offsets, V
  real offset2 = 0.0;             // stored offset residue of integrator2
  real offset_comparator = 0.0;   // comparator trip point above vcm

  // decision delay after the rising clk edge, ns
  real decision_delay = 5.0;

  // latch state that run holds in cycle 1, 0 in the product
  logic latch_state = 1'b0;

  // counter cascade of the bits integrated in cycles 1 to 128
  integer d_reference = 0;

  // loop state
  real v1 = 1.65;
  real v2 = 1.65;
  integer cycle = 0;
  integer ones = 0;
  integer total = 0;
  logic held = 1'b0;

  localparam integer CYCLES = 128;

  // Integrator with a finite-gain ota: the state leaks by leak() a cycle and each
  // input step is scaled by transfer().
  function automatic real leak(input real a, input real gain);
    leak = (1.0 + 1.0 / gain) / (1.0 + (1.0 + a) / gain);
  endfunction

  function automatic real transfer(input real a, input real gain);
    transfer = a / (1.0 + (1.0 + a) / gain);
  endfunction

  assign bit_out = held;

  // hold both integrators at vcm and the latch while run is low
  initial begin
    v1 = vcm;
    v2 = vcm;
    held = latch_state;
  end

  always @(latch_state)
    if (run !== 1'b1)
      held = latch_state;

  always @(posedge run) begin
    v1 = vcm;
    v2 = vcm;
    cycle = 0;
    ones = 0;
    total = 0;
    held = latch_state;
  end

  always @(negedge run) begin
    d_reference = total;
    v1 = vcm;
    v2 = vcm;
    cycle = 0;
    held = latch_state;
  end

  // integrate phase: both integrators transfer their charge while clk is low
  always @(negedge clk) begin
    if (run === 1'b1) begin
      real v1_sampled;
      cycle = cycle + 1;
      v1_sampled = v1;

      // integrator1 steered by the held bit, plus its error charge
      if (held)
        v1 = vcm + leak(a1, gain1) * (v1 - vcm) - transfer(a1, gain1) * vbe;
      else
        v1 = vcm + leak(a1, gain1) * (v1 - vcm) + transfer(a1, gain1) * vx;
      v1 = v1 + error_charge / cf1;

      // integrator2 takes v1 as it was sampled in the first phase
      v2 = vcm + leak(a2, gain2) * (v2 - vcm) + transfer(a2, gain2) * (v1_sampled - vcm + offset2);

      // counter cascade
      if (cycle <= CYCLES) begin
        ones = ones + held;
        total = total + ones;
      end
    end
  end

  // decision in the non-overlap gap after the rising clk edge
  always @(posedge clk) begin
    if (run === 1'b1 && cycle >= 1) begin
      logic decision;
      decision = ((v2 - vcm) + k * (v1 - vcm) > offset_comparator);
      #(decision_delay);
      if (run === 1'b1)
        held = decision;
    end
  end

endmodule

Real-number model of the modulator
==================================

`modulator_model.sv` is the second-order incremental modulator as difference equations over real
voltages, one update a clock cycle. It runs in Icarus (`iverilog -g2012`) and needs nothing but the
clock and run of the sequencer.

Equations
---------

In convert cycle n, with b(n) the bit held in the SR latch during that cycle:

    v1(n) = vcm + p1*(v1(n-1) - vcm) + g1*(b(n) ? -VBE : VX) + q/Cf1
    v2(n) = vcm + p2*(v2(n-1) - vcm) + g2*(v1(n-1) - vcm + d2)
    b(n+1) = (v2(n) - vcm) + k*(v1(n) - vcm) > d_comparator

The leak p = (1 + 1/A)/(1 + (1 + a)/A) and the transfer g = a/(1 + (1 + a)/A) are those of a
switched-capacitor integrator whose ota has the DC gain A. Integrator2 takes v1 as it was sampled in
the first phase of the cycle, before integrator1 moves it. Both integrators sit at vcm while run is
low.

| Variable | Default | Meaning |
|---|---|---|
| a1, a2 | 0.5 | Cs1/Cf1 and Cs2/Cf2 |
| k | 1.5 | weight of v1 on the comparator's feed-forward pair |
| vx, vbe, vcm | 0.25, 0.68, 1.65 V | inputs from the front end and mid-rail |
| error_charge, cf1 | 0 C, 2 pF | error charge of integrator1 a cycle, added to v1 as q/Cf1 |
| gain1, gain2 | 1e4 | DC gain of each ota |
| offset2 | 0 V | input-referred offset residue of integrator2 (d2) |
| offset_comparator | 0 V | trip point of the main pair above vcm |
| decision_delay | 5 ns | decision after the rising clk edge, inside the non-overlap gap |
| latch_state | 0 | bit held in cycle 1 (run holds 0 in the product) |

A testbench may set any of them hierarchically before run rises.

Timing
------

Both integrators update at the falling clk edge (the integrate phase). The comparator decides a few
nanoseconds after the rising clk edge that ends the cycle, so the bit of cycle n+1 is stable at the
falling edge where the decimator samples it. The decision at the end of cycle 128 is made but not
counted. Once run falls, `d_reference` holds the counter cascade (the sum over cycles 1 to 128 of the
running count of ones, 0 to 8256) of exactly the bits that the model integrated, and mu = D/8256.
run must change just after a rising clk edge, as the sequencer's register drives it.

Readout
-------

The readout takes r = mu/(1 - mu), which equals VX/VBE, scales it by the trim factor that makes the
reading 27 C at 27 C, and turns it into temperature with a cubic. The cubic's coefficients in
`readout_cubic.txt` are fitted at tt by `fit_readout.py` to VX/VBE of the front end from -20 to
140 C in 5 C steps, as the model bench writes it. To refit after a change of the front end, run
`make model CORNER=tt`, then `python3 model/fit_readout.py`, and commit the new file.

Benches
-------

| Bench | What it simulates | Figures |
|---|---|---|
| model | the ota's DC gain, integrator1's error charge with each bit and integrator2's residue (four cycles each, with phase_gen), the comparator's trip point and k (bisected in two-strobe runs), the capacitor ratios from the schematics, and ptat_core with bjt_frontend from -20 to 140 C, all at the corner; then one transistor conversion at 27 C | temperature_error_c, agreement_pct, trim_factor and every coefficient |
| model_mismatch | ptat_core with bjt_frontend over the sweep, one mismatch sample a run, into the model | untrimmed_error_c |
| noise | .noise of ptat_core with bjt_frontend at the corner | temperature_noise_c, rppd_noise_share |

temperature_error_c is the largest magnitude of the trimmed reading's error over the sweep. The model
gets the coefficients simulated at the corner's temperature at every point of the sweep, so
temperature-dependent leakage is taken at that one temperature.

agreement_pct is |D_model - D_transistor|/8256 in percent for one transistor conversion at 27 C at
the corner's process and supply (bench/conversion.py), the model fed with VX and VBE of that
conversion's own operating point and coefficients simulated at 27 C. While the transistor
conversion stops before cycle 128, the bench prints every model figure, says on stderr why
agreement_pct is missing, and exits non-zero. signoff then reports every row of the bench as not
measured, temperature_error included.

untrimmed_error_c is the signed error, of the largest magnitude over the sweep, of the reading with
the typical cubic and no trim. The loop keeps the model's default gains and offsets, so only the
front end's mismatch draw moves it. The row takes 3 sigma of it over ten samples.

temperature_noise_c is an estimate. The .noise spectrum of VBE*vx - VX*vbe from 1 Hz to 1 GHz,
divided by (VX + VBE)^2, is the noise of the density. It is weighted by the counter cascade over
128 samples 1 us apart: exactly in the band below 500 kHz, and with the mean of the window in each
band that folds onto a multiple of the clock. The result is divided by the slope of the density at
the corner's temperature. The switches, the integrators and the comparator are not in it. The bench
fails when the rppd units carry less than 1 % of that noise power, because the kit's resistors
would then be silent in .noise.

`make model_sweep` runs the model at tt over integrator2's input offset from 0 to 20 mV and writes
`offset_sweep_tt.txt` beside the expected shift 2d/(a1*(VX + VBE)*129).

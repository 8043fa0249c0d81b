* gimtherm conversion circuit, supplies and loads
.include circuit/integrator1.spice
.include circuit/integrator2.spice
.include circuit/modulator.spice
.include circuit/gimtherm_analog.spice

* reltol 1e-3: the loop states agreed with a 1e-4 run to 0.1 mV over a cycle at a third of the CPU
* time, on the earlier phase generator. On the present circuit gear at 1e-4 stopped on ls_clock's
* in_b or set_b in two of four 16-cycle runs, and trapezoidal integration stopped on an npn13G2 of
* the core or the front end in whole conversions (doc/design_log.rst).
.option method=gear reltol=1e-3
* nodedamping: an operating-point Newton update that moves a node by more than 10 V is scaled
* down. Every node lies between 0 and 3.6 V and PSP103 as OSDI limits no voltage, so such a step
* never leads towards the solution. Without it, gmin stepping ended with every node at NaN at
* some points of every corner. VX and VBE at 27 C and 3.3 V agree to nine digits with and without it.
.option nodedamping

* supplies and bias, vdda through the resistance of the chip's analog grid, ramped from
* vdd_start to vdd over ramp_time, which the including deck sets
Vdda vdda_pin 0 dc {vdd} pwl(0 {vdd_start} {ramp_time} {vdd})
Rdda vdda_pin vdda 3
Vddd vddd 0 dc {vddd}

* mid-rail bias at vdda/2 through 1 kohm
Vcm vcm_source 0 dc {vdd/2} pwl(0 {vdd_start/2} {ramp_time} {vdd/2})
Rcm vcm_source vcm 1k

Xdut vdda vddd 0 vcm clk enable run bit_out ready_out gimtherm_analog

* 1.2 V logic inputs as loads
Xload_bit bit_load bit_out vddd 0 sg13g2_buf_1
Xload_ready ready_load ready_out vddd 0 sg13g2_buf_1

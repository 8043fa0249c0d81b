gimtherm power-down current
.include circuit/integrator1.spice
.include circuit/integrator2.spice
.include circuit/modulator.spice
.include circuit/gimtherm_analog.spice

.option method=gear reltol=1e-4

* vdda ramps over 100 us while vddd is absent
Vdda vdda_pin 0 dc {vdd} pwl(0 0 100u {vdd})
Rdda vdda_pin vdda 1

* vddd rises at 150 us, then falls at 220 us with enable still high
Vddd vddd 0 dc {vddd} pwl(0 0 150u 0 160u {vddd} 220u {vddd} 230u 0)

* mid-rail bias at vdda/2 through 1 kohm, ramping with vdda
Vcm vcm_source 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
Rcm vcm_source vcm 1k

* clock stopped low, run low, enable high from 200 us
Vclk clk 0 0
Venable enable_source 0 dc 0 pwl(0 0 200u 0 200.001u {vddd})
Renable enable_source enable 1k
Vrun run_source 0 0
Rrun run_source run 1k
Rclk clk clk_pin 1k

Xdut vdda vddd 0 vcm clk_pin enable run bit_out ready_out gimtherm_analog

* 1.2 V logic inputs as loads
Xload_bit bit_load bit_out vddd 0 sg13g2_buf_1
Xload_ready ready_load ready_out vddd 0 sg13g2_buf_1

.save i(vdda) v(xdut.enable_hv) v(xdut.enable_hv_b) v(xdut.run_hv) v(xdut.clk_hv)

* Step capped at 20 ns. Near 155.7 us, with vddd at about 0.75 V, the vddd detectors of both ls_up
* shifters resolve and enable_hv_b and run_hv_b rise by 3.6 V at about 2 V/ns. With the print step
* of 100 ns as the only limit, ngspice stepped across that edge and Newton failed at ff_hot with the
* core off, naming a front-end npn13G2.
.control
set wr_singlescale
set wr_vecnames
tran 100n 270u 0 20n
wrdata powerdown.dat i(vdda) v(xdut.enable_hv) v(xdut.enable_hv_b)
.endc
.end

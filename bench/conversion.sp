gimtherm conversion at one corner
.include circuit/integrator1.spice
.include circuit/integrator2.spice
.include circuit/modulator.spice
.include circuit/gimtherm_analog.spice

.param latch_preset=0
.option method=gear reltol=1e-4

* supplies ramp up in the first 0.5 us, vdda through its rail resistance
* The transient starts from the unpowered circuit, whose operating point is trivial, because
* the powered one has a zero-current state that defeats ngspice's initial solution.
Vdda vdda_pin 0 dc {vdd} pwl(0 0 0.5u {vdd})
Rdda vdda_pin vdda 1
Vddd vddd 0 dc {vddd} pwl(0 0 0.5u {vddd})

* mid-rail bias at vdda/2 through 1 kohm
Vcm vcm_source 0 dc {vdd/2} pwl(0 0 0.5u {vdd/2})
Rcm vcm_source vcm 1k

* 1 MHz clock, rising edges on whole microseconds
Vclk clk_source 0 dc 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
Rclk clk_source clk 1k

* enable after 1 us, run for cycles 1 to 128 from 10 us, each 3 ns after its clock edge like a register
Venable enable_source 0 dc {vddd} pwl(0 0 1.003u 0 1.004u {vddd})
Renable enable_source enable 1k
Vrun run_source 0 dc 0 pwl(0 0 10.003u 0 10.004u {vddd} 138.003u {vddd} 138.004u 0)
Rrun run_source run 1k

Xdut vdda vddd 0 vcm clk enable run bit_out ready_out gimtherm_analog

* 1.2 V logic inputs as loads
Xload_bit bit_load bit_out vddd 0 sg13g2_buf_1
Xload_ready ready_load ready_out vddd 0 sg13g2_buf_1

* latch preset, which run must clear before cycle 1
.ic v(xdut.bit)={latch_preset*vdd} v(xdut.bit_b)={(1-latch_preset)*vdd}

.save v(clk) v(run) v(bit_out) v(ready_out) i(vdda) v(xdut.vx) v(xdut.vbe) v(xdut.xmodulator.v1) v(xdut.xmodulator.v2)

.control
set wr_singlescale
set wr_vecnames

* operating point with enable high and run low
op
let vx_dc = v(xdut.vx)
let vbe_dc = v(xdut.vbe)
wrdata operating_point.dat vx_dc vbe_dc

* one conversion
tran 2n 138.1u
wrdata conversion.dat v(clk) v(run) v(bit_out) i(vdda)
wrdata loop.dat v(xdut.xmodulator.v1) v(xdut.xmodulator.v2) v(xdut.vx) v(xdut.vbe)
.endc
.end

* gimtherm conversion circuit driven from sources
.include bench/conversion_circuit.sp

* shift of the clock edges, vdda up from the start
.param clk_delay=0 vdd_start={vdd} ramp_time=1n

* 1 MHz clock, rising edges on whole microseconds of the conversion
Vclk clk_source 0 dc 0 pulse(0 {vddd} {clk_delay} 1n 1n 499n 1u)
Rclk clk_source clk 1k

* enable held high; bench/conversion.py adds the run source, which rises 3 ns after a clock
* edge like a register
Venable enable_source 0 dc {vddd}
Renable enable_source enable 1k
Rrun run_source run 1k

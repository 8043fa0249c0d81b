* gimtherm conversion circuit with its sequencer and decimator
.include bench/conversion_circuit.sp

* shift of the clock edges, vdda up from the start
.param clk_delay=0 vdd_start={vdd} ramp_time=1n

* start high from 0.6 to 1.6 us, one rising clock edge
Vstart start_source 0 dc 0 pwl(0 0 0.6u 0 0.601u {vddd} 1.6u {vddd} 1.601u 0)

.include bench/logic_cosim.sp

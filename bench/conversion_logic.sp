* gimtherm conversion circuit with its sequencer and decimator
.include bench/conversion_circuit.sp

* bench/conversion.py sets clk_delay (the shift of the clock edges), vdd_start and ramp_time. By
* default vdda powers up over 2 us while the logic sleeps, and the operating point is taken with
* vdda at 0 V. With vdda up and the core off at -20 C, the operating point of the sleeping circuit
* found no solution.

* start high from 3.6 to 4.6 us, one rising clock edge
Vstart start_source 0 dc 0 pwl(0 0 3.6u 0 3.601u {vddd} 4.6u {vddd} 4.601u 0)

.include bench/logic_cosim.sp

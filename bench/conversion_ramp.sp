* gimtherm conversion while vdda ramps, start high from the beginning
.include bench/conversion_circuit.sp

* vdda from 0 V over 100 us, clk_delay set by bench/conversion.py
.param vdd_start=0 ramp_time=100u

* start held high
Vstart start_source 0 dc {vddd}

.include bench/logic_cosim.sp

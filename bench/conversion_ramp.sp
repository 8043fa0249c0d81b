* gimtherm conversion while vdda ramps, start high from the beginning
.include bench/conversion_circuit.sp

* vdda from 0 V over 100 us, clk_delay set by bench/conversion.py
.param vdd_start=0 ramp_time=100u

* start high from the beginning, then asked again after the fault
* ready rises near 2.6 V, about 78 us into the ramp, so the sequencer gives up at 65 us and flags
* a fault. The host then drops start for two cycles and raises it again, between clock edges.
Vstart start_source 0 dc {vddd} pwl(0 {vddd} 66.25u {vddd} 66.251u 0 68.25u 0 68.251u {vddd})

.include bench/logic_cosim.sp

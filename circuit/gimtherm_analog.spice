* gimtherm analog top
.subckt gimtherm_analog vdda vddd vss vcm clk enable run bit_out ready_out

* level shifters in
Xls_clk vdda vddd vss clk clk_hv clk_hv_b ls_clock
Xls_enable vdda vddd vss enable enable_hv enable_hv_b ls_up
Xls_run vdda vddd vss run run_hv run_hv_b ls_up

* sensor
Xcore vdda vss enable_hv enable_hv_b e2 vx vbe ibias_ota1 ibias_ota2 ready ptat_core
Xfront vss e2 vx vbe bjt_frontend

* modulator
Xmodulator vdda vss vcm vx vbe clk_hv run_hv ibias_ota1 ibias_ota2 bit bit_b modulator

* level shifters out
Xls_bit vdda vddd vss bit bit_out ls_down
Xls_ready vdda vddd vss ready ready_out ls_down

* vcm decoupling, 4 x 2.5 pF
XCvcm1 vcm vss cap_cmim w=40.8u l=40.8u
XCvcm2 vcm vss cap_cmim w=40.8u l=40.8u
XCvcm3 vcm vss cap_cmim w=40.8u l=40.8u
XCvcm4 vcm vss cap_cmim w=40.8u l=40.8u

* wire estimate, sensor to modulator about 100 um
XCw_vx vx vss cparasitic c=10f
XCw_vbe vbe vss cparasitic c=10f
XCw_e2 e2 vss cparasitic c=5f
XCw_ibias_ota1 ibias_ota1 vss cparasitic c=10f
XCw_ibias_ota2 ibias_ota2 vss cparasitic c=10f
XCw_vcm vcm vss cparasitic c=20f

* wire estimate, control nets
XCw_clk_hv clk_hv vss cparasitic c=10f
XCw_enable_hv enable_hv vss cparasitic c=10f
XCw_enable_hv_b enable_hv_b vss cparasitic c=10f
XCw_run_hv run_hv vss cparasitic c=20f
XCw_run_hv_b run_hv_b vss cparasitic c=20f
XCw_ready ready vss cparasitic c=5f
.ends gimtherm_analog

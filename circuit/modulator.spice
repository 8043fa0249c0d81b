* modulator
.subckt modulator vdda vss vcm vx vbe clk_hv run ibias_ota1 ibias_ota2 bit bit_b

* clock phases
Xphase vdda vss clk_hv run p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe store store_b reset reset_b join join_b phase_gen

* loop filter
Xint1 vdda vss vcm vx vbe p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b bit bit_b store store_b reset reset_b join join_b ibias_ota1 v1 integrator1
Xint2 vdda vss vcm v1 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b store store_b reset reset_b join join_b ibias_ota2 v2 integrator2

* quantizer, v2 on the main pair and v1 on the feed-forward pair
Xcomp vdda vss v2 vcm v1 strobe run bit bit_b comparator

* vdda decoupling beside the comparator, 2 x 2.5 pF
XCdec1 vdda vss cap_cmim w=40.8u l=40.8u
XCdec2 vdda vss cap_cmim w=40.8u l=40.8u

* wire estimate, phases run about 200 um along both integrators
XCw_p1 p1 vss cparasitic c=20f
XCw_p1_b p1_b vss cparasitic c=20f
XCw_p1e p1e vss cparasitic c=20f
XCw_p1e_b p1e_b vss cparasitic c=20f
XCw_p2 p2 vss cparasitic c=20f
XCw_p2_b p2_b vss cparasitic c=20f
XCw_p2e p2e vss cparasitic c=20f
XCw_p2e_b p2e_b vss cparasitic c=20f
XCw_strobe strobe vss cparasitic c=10f
XCw_store store vss cparasitic c=20f
XCw_store_b store_b vss cparasitic c=20f
XCw_reset reset vss cparasitic c=20f
XCw_reset_b reset_b vss cparasitic c=20f
XCw_join join vss cparasitic c=20f
XCw_join_b join_b vss cparasitic c=20f

* wire estimate, loop nets
XCw_v1 v1 vss cparasitic c=10f
XCw_v2 v2 vss cparasitic c=5f
XCw_bit bit vss cparasitic c=10f
XCw_bit_b bit_b vss cparasitic c=10f
.ends modulator

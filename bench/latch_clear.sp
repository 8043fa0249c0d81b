* comparator latch cleared by run
.option method=gear reltol=1e-4

* supplies, vdda through the resistance of the chip's analog grid
Vdda vdda_pin 0 {vdd}
Rdda vdda_pin vdda 3
Vddd vddd 0 {vddd}

* vdda decoupling beside the comparator, as in the modulator
XCdec1 vdda 0 cap_cmim w=40.8u l=40.8u
XCdec2 vdda 0 cap_cmim w=40.8u l=40.8u

* mid-rail bias through 1 kohm onto 10 pF
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 1k
XCcm vcm 0 cap_cmim w=81u l=81u

* v2 and v1 100 mV above vcm, so every decision is 1
Vv2 v2_source 0 {vdd/2 + 0.1}
Rv2 v2_source v2 1k
Vv1 v1_source 0 {vdd/2 + 0.1}
Rv1 v1_source v1 1k
Cw_v1 v1 0 10f
Cw_v2 v2 0 5f

* 1 MHz clock at 1.2 V, rising edges on whole microseconds
Vclk clk_source 0 PULSE(0 {vddd} 1000n 1n 1n 499n 1000n)
Rclk clk_source clk 1k

* run 3 ns after a rising edge like a register: five cycles high, three low, then high again
Vrun run_source 0 PWL(0 0 2003n 0 2004n {vddd} 7003n {vddd} 7004n 0 10003n 0 10004n {vddd})
Rrun run_source run 1k

* level shifters, phase generator and comparator
Xls_clk vdda vddd 0 clk clk_hv clk_hv_b ls_clock
Xls_run vdda vddd 0 run run_hv run_hv_b ls_up
Xphase vdda 0 clk_hv run_hv p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe store store_b reset reset_b join join_b phase_gen
Xcomp vdda 0 v2 vcm v1 strobe run_hv bit bit_b comparator
Xls_bit vdda vddd 0 bit bit_out ls_down
Xload_bit bit_load bit_out vddd 0 sg13g2_buf_1

* control net wire estimates, as in the analog top
Cw_clk_hv clk_hv 0 10f
Cw_run_hv run_hv 0 20f
Cw_run_hv_b run_hv_b 0 20f

* bit-steered switch gates of integrator1, four 1u devices on each of bit and bit_b
XLbit_p vdda bit vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLbit_n 0 bit 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLbit_b_p vdda bit_b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLbit_b_n 0 bit_b 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Cw_bit bit 0 10f
Cw_bit_b bit_b 0 10f
Cw_strobe strobe 0 10f

* switch gate loads of both integrators, about 100 fF a phase
XLp1 0 p1 0 0 sg13_hv_nmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp1e 0 p1e 0 0 sg13_hv_nmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp2 0 p2 0 0 sg13_hv_nmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp2e 0 p2e 0 0 sg13_hv_nmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp1_b vdda p1_b vdda vdda sg13_hv_pmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp1e_b vdda p1e_b vdda vdda sg13_hv_pmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp2_b vdda p2_b vdda vdda sg13_hv_pmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp2e_b vdda p2e_b vdda vdda sg13_hv_pmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLstore 0 store 0 0 sg13_hv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLstore_b vdda store_b vdda vdda sg13_hv_pmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLreset 0 reset 0 0 sg13_hv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLreset_b vdda reset_b vdda vdda sg13_hv_pmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLjoin 0 join 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XLjoin_b vdda join_b vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* step capped at 20 ns, as in the conversion; without the cap ngspice held every step at the
* 0.1 ns print step, 125,000 points for a count of bits
.control
save v(vdda) v(vddd) v(clk) v(run) v(strobe) v(bit) v(bit_out)
tran 0.1n 12500n 0 20n
echo "progress: transient done, writing latch_clear.dat"
set wr_singlescale
set wr_vecnames
wrdata latch_clear.dat v(vdda) v(vddd) v(clk) v(run) v(strobe) v(bit) v(bit_out)
.endc
.end

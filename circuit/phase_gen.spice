* phase_gen
.subckt phase_gen vdda vss clk_hv run p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe

* clock input buffer
XMclk_bn clk_b clk_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives both NOR gates
XMclk_bp clk_b clk_hv vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ balanced with 1u NMOS
XMclk_an clk_buf clk_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives p2 NOR
XMclk_ap clk_buf clk_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ balanced with 1u NMOS

* p1 gate, clock high and p2 chain done
XM1nor_na p1_nor clk_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM1nor_nb p1_nor p2_done vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM1nor_pa p1_nor_mid clk_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XM1nor_pb p1_nor p2_done p1_nor_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width

* p1e drivers
XM1e_an p1e_n p1_nor vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1e_ap p1e_n p1_nor vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1e_bn p1e_int p1e_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1e_bp p1e_int p1e_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1e_on p1e p1e_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 100 fF of switch gates in under 1 ns
XM1e_op p1e p1e_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 100 fF of switch gates in under 1 ns
XM1e_cn p1e_b p1e_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 100 fF of switch gates in under 1 ns
XM1e_cp p1e_b p1e_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 100 fF of switch gates in under 1 ns

* p1e to p1 delay
XM1d_wn p1_slow p1e_int vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM1d_wp p1_slow p1e_int vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM1d_cn vss p1_slow vss vss sg13_hv_nmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ gate load, half of the stage delay
XM1d_cp vdda p1_slow vdda vdda sg13_hv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ gate load, covers the swing the NMOS load misses
XM1d_rn p1_rest p1_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar on the slow ramp
XM1d_rp p1_rest p1_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar on the slow ramp
XM1_an p1_n p1_rest vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1_ap p1_n p1_rest vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1_bn p1_int p1_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1_bp p1_int p1_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver

* p1 drivers
XM1_on p1 p1_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 100 fF of switch gates in under 1 ns
XM1_op p1 p1_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 100 fF of switch gates in under 1 ns
XM1_cn p1_b p1_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 100 fF of switch gates in under 1 ns
XM1_cp p1_b p1_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 100 fF of switch gates in under 1 ns

* p1 hold-off chain into the p2 gate
XM1t1_wn p1_tap1_slow p1_int vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM1t1_wp p1_tap1_slow p1_int vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM1t1_cn vss p1_tap1_slow vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, half of the stage delay
XM1t1_cp vdda p1_tap1_slow vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, covers the swing the NMOS load misses
XM1t1_rn p1_tap1 p1_tap1_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar
XM1t1_rp p1_tap1 p1_tap1_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar
XM1t2_wn p1_tap2_slow p1_tap1 vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM1t2_wp p1_tap2_slow p1_tap1 vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM1t2_cn vss p1_tap2_slow vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, half of the stage delay
XM1t2_cp vdda p1_tap2_slow vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, covers the swing the NMOS load misses
XM1t2_rn p1_tap2 p1_tap2_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar
XM1t2_rp p1_tap2 p1_tap2_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar
XM1t3_wn p1_tap3_slow p1_tap2 vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM1t3_wp p1_tap3_slow p1_tap2 vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM1t3_cn vss p1_tap3_slow vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, half of the stage delay
XM1t3_cp vdda p1_tap3_slow vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, covers the swing the NMOS load misses
XM1t3_rn p1_late p1_tap3_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar
XM1t3_rp p1_late p1_tap3_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar
XM1h_wn p1_hold_slow p1_late vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM1h_wp p1_hold_slow p1_late vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM1h_cn vss p1_hold_slow vss vss sg13_hv_nmos w=7u l=2u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u $ gate load, half of the stage delay
XM1h_cp vdda p1_hold_slow vdda vdda sg13_hv_pmos w=7u l=2u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u $ gate load, covers the swing the NMOS load misses
XM1h_rn p1_done p1_hold_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar
XM1h_rp p1_done p1_hold_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar
* tap load matching the strobe gate on the p2 side
XM1late_dn p1_late_dummy p1_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ matches the NAND4 input load
XM1late_dp p1_late_dummy p1_late vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ matches the NAND4 input load

* p2 gate, clock low and p1 chain done
XM2nor_na p2_nor clk_buf vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM2nor_nb p2_nor p1_done vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM2nor_pa p2_nor_mid clk_buf vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XM2nor_pb p2_nor p1_done p2_nor_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width

* p2e drivers
XM2e_an p2e_n p2_nor vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2e_ap p2e_n p2_nor vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM2e_bn p2e_int p2e_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2e_bp p2e_int p2e_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM2e_on p2e p2e_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 100 fF of switch gates in under 1 ns
XM2e_op p2e p2e_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 100 fF of switch gates in under 1 ns
XM2e_cn p2e_b p2e_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 100 fF of switch gates in under 1 ns
XM2e_cp p2e_b p2e_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 100 fF of switch gates in under 1 ns

* p2e to p2 delay
XM2d_wn p2_slow p2e_int vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM2d_wp p2_slow p2e_int vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM2d_cn vss p2_slow vss vss sg13_hv_nmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ gate load, half of the stage delay
XM2d_cp vdda p2_slow vdda vdda sg13_hv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ gate load, covers the swing the NMOS load misses
XM2d_rn p2_rest p2_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar on the slow ramp
XM2d_rp p2_rest p2_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar on the slow ramp
XM2_an p2_n p2_rest vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2_ap p2_n p2_rest vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM2_bn p2_int p2_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2_bp p2_int p2_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver

* p2 drivers
XM2_on p2 p2_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 100 fF of switch gates in under 1 ns
XM2_op p2 p2_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 100 fF of switch gates in under 1 ns
XM2_cn p2_b p2_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 100 fF of switch gates in under 1 ns
XM2_cp p2_b p2_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 100 fF of switch gates in under 1 ns

* p2 hold-off chain into the p1 gate, its third tap ends the strobe
XM2t1_wn p2_tap1_slow p2_int vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM2t1_wp p2_tap1_slow p2_int vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM2t1_cn vss p2_tap1_slow vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, half of the stage delay
XM2t1_cp vdda p2_tap1_slow vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, covers the swing the NMOS load misses
XM2t1_rn p2_tap1 p2_tap1_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar
XM2t1_rp p2_tap1 p2_tap1_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar
XM2t2_wn p2_tap2_slow p2_tap1 vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM2t2_wp p2_tap2_slow p2_tap1 vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM2t2_cn vss p2_tap2_slow vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, half of the stage delay
XM2t2_cp vdda p2_tap2_slow vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, covers the swing the NMOS load misses
XM2t2_rn p2_tap2 p2_tap2_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar
XM2t2_rp p2_tap2 p2_tap2_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar
XM2t3_wn p2_tap3_slow p2_tap2 vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM2t3_wp p2_tap3_slow p2_tap2 vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM2t3_cn vss p2_tap3_slow vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, half of the stage delay
XM2t3_cp vdda p2_tap3_slow vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ gate load, covers the swing the NMOS load misses
XM2t3_rn p2_late p2_tap3_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar
XM2t3_rp p2_late p2_tap3_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar
XM2h_wn p2_hold_slow p2_late vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel sets the delay
XM2h_wp p2_hold_slow p2_late vdda vdda sg13_hv_pmos w=0.75u l=2u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ long channel sets the delay
XM2h_cn vss p2_hold_slow vss vss sg13_hv_nmos w=7u l=2u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u $ gate load, half of the stage delay
XM2h_cp vdda p2_hold_slow vdda vdda sg13_hv_pmos w=7u l=2u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u $ gate load, covers the swing the NMOS load misses
XM2h_rn p2_done p2_hold_slow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small to limit crowbar
XM2h_rp p2_done p2_hold_slow vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ small to limit crowbar

* run latch, transparent while p1 is high
XMrun_in run_b run vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, slow input
XMrun_ip run_b run vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum, slow input
XMset_na run_set_n run set_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMset_nb set_mid p1_int vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMset_pa run_set_n run vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum pull-up
XMset_pb run_set_n p1_int vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum pull-up
XMrst_na run_reset_n run_b reset_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMrst_nb reset_mid p1_int vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMrst_pa run_reset_n run_b vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum pull-up
XMrst_pb run_reset_n p1_int vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum pull-up
XMq_na run_held run_set_n q_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMq_nb q_mid run_held_b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMq_pa run_held run_set_n vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum pull-up
XMq_pb run_held run_held_b vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum pull-up
XMqb_na run_held_b run_reset_n qb_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMqb_nb qb_mid run_held vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMqb_pa run_held_b run_reset_n vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum pull-up
XMqb_pb run_held_b run_held vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ minimum pull-up

* strobe from the falling p2 until the third hold-off tap, only with run held
XMstb_na strobe_n p2_n stb_mid1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ four in series, four times minimum
XMstb_nb stb_mid1 p2_late stb_mid2 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ four in series, four times minimum
XMstb_nc stb_mid2 run_held stb_mid3 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ four in series, four times minimum
XMstb_nd stb_mid3 run vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ four in series, four times minimum
XMstb_pa strobe_n p2_n vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ parallel pull-up
XMstb_pb strobe_n p2_late vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ parallel pull-up
XMstb_pc strobe_n run_held vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ parallel pull-up
XMstb_pd strobe_n run vdda vdda sg13_hv_pmos w=0.75u l=0.45u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u $ parallel pull-up
XMstb_on strobe strobe_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 50 fF of comparator load
XMstb_op strobe strobe_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ 50 fF of comparator load

* wire loads
Cw_clk_hv clk_hv vss 3f $ wire estimate
Cw_run run vss 3f $ wire estimate
Cw_clk_b clk_b vss 2f $ wire estimate
Cw_clk_buf clk_buf vss 2f $ wire estimate
Cw_p1_done p1_done vss 3f $ wire estimate
Cw_p2_done p2_done vss 3f $ wire estimate
Cw_p1 p1 vss 10f $ wire estimate
Cw_p1_b p1_b vss 10f $ wire estimate
Cw_p1e p1e vss 10f $ wire estimate
Cw_p1e_b p1e_b vss 10f $ wire estimate
Cw_p2 p2 vss 10f $ wire estimate
Cw_p2_b p2_b vss 10f $ wire estimate
Cw_p2e p2e vss 10f $ wire estimate
Cw_p2e_b p2e_b vss 10f $ wire estimate
Cw_strobe strobe vss 5f $ wire estimate
.ends phase_gen

* phase_gen
.subckt phase_gen vdda vss clk_hv run p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe store store_b reset reset_b join join_b

* clock complement
XMclk_n clk_b clk_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives one NOR input
XMclk_p clk_b clk_hv vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ balanced with 1u NMOS

* p1 gate, clock high and p2 released
XM1go_na p1_go clk_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM1go_nb p1_go p2_busy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM1go_pa p1_go_mid clk_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XM1go_pb p1_go p2_busy p1_go_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width

* p1e drivers
XM1e_an p1e_n p1_go vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1e_ap p1e_n p1_go vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1e_bn p1e_int p1e_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1e_bp p1e_int p1e_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1e_on p1e p1e_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM1e_op p1e p1e_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns
XM1e_cn p1e_b p1e_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM1e_cp p1e_b p1e_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns

* p1e to p1 delay, 20 kohm into 0.2 pF
XM1e_dn p1e_copy p1e_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the delay alone
XM1e_dp p1e_copy p1e_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the delay alone
XR1e p1e_copy p1_delay vss rppd w=0.5u l=38u b=0 $ about 20 kohm
XC1e p1_delay vss cap_cmim w=11.5u l=11.5u $ 0.2 pF, 0.69 RC is 2.8 ns
XM1_an p1_n p1_delay vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small, its input ramps slowly
XM1_ap p1_n p1_delay vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ small, its input ramps slowly
XM1_bn p1_int p1_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1_bp p1_int p1_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver

* p1 drivers
XM1_on p1 p1_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM1_op p1 p1_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns
XM1_cn p1_b p1_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM1_cp p1_b p1_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns

* p1 hold-off, 40 kohm into 0.45 pF
XM1h_dn p1_copy p1_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the hold-off alone
XM1h_dp p1_copy p1_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the hold-off alone
XR1h p1_copy p1_hold vss rppd w=0.5u l=77u b=0 $ about 40 kohm
XC1h p1_hold vss cap_cmim w=17.3u l=17.3u $ 0.45 pF, 0.69 RC is 12.4 ns
XM1h_an p1_hold_n p1_hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small, its input ramps slowly
XM1h_ap p1_hold_n p1_hold vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ small, its input ramps slowly
XM1h_bn p1_busy p1_hold_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one NOR input
XM1h_bp p1_busy p1_hold_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives one NOR input

* p2 gate, clock low and p1 released
XM2go_na p2_go clk_hv vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM2go_nb p2_go p1_busy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM2go_pa p2_go_mid clk_hv vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XM2go_pb p2_go p1_busy p2_go_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width

* p2e drivers
XM2e_an p2e_n p2_go vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2e_ap p2e_n p2_go vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM2e_bn p2e_int p2e_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2e_bp p2e_int p2e_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM2e_on p2e p2e_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM2e_op p2e p2e_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns
XM2e_cn p2e_b p2e_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM2e_cp p2e_b p2e_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns

* p2e to p2 delay, sets the strobe delay
XM2e_dn p2e_copy p2e_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the delay alone
XM2e_dp p2e_copy p2e_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the delay alone
XR2e p2e_copy p2_delay vss rppd w=0.5u l=38u b=0 $ about 20 kohm
XC2e p2_delay vss cap_cmim w=11.5u l=11.5u $ 0.2 pF, 0.69 RC is 2.8 ns
XM2_an p2_n p2_delay vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small, its input ramps slowly
XM2_ap p2_n p2_delay vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ small, its input ramps slowly
XM2_bn p2_int p2_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2_bp p2_int p2_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver

* p2 drivers
XM2_on p2 p2_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM2_op p2 p2_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns
XM2_cn p2_b p2_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM2_cp p2_b p2_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns

* p2 hold-off, 40 kohm into 0.45 pF
XM2h_dn p2_copy p2_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the hold-off alone
XM2h_dp p2_copy p2_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the hold-off alone
XR2h p2_copy p2_hold vss rppd w=0.5u l=77u b=0 $ about 40 kohm
XC2h p2_hold vss cap_cmim w=17.3u l=17.3u $ 0.45 pF, 0.69 RC is 12.4 ns
XM2h_an p2_hold_n p2_hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small, its input ramps slowly
XM2h_ap p2_hold_n p2_hold vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ small, its input ramps slowly
XM2h_bn p2_busy p2_hold_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one NOR input
XM2h_bp p2_busy p2_hold_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives one NOR input

* run input
XMrun_an run_b_int run vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum-class inverter
XMrun_ap run_b_int run vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum-class inverter
XMrun_bn run_int run_b_int vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the sequence delay and two gates
XMrun_bp run_int run_b_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the sequence delay and two gates

* run latches, run seen in p1 and held from the next p2, both cleared by run low
* run_b_int clears both latches directly, so while run is low the operating point has a
* single solution and no strobe can fire. The second latch keeps the first strobe at the
* end of cycle 1, because the strobe gate is open through p1.
XMseen_na run_seen run_b_int vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMseen_nb run_seen run_seen_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMseen_pa seen_mid run_b_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ series pull-up
XMseen_pb run_seen run_seen_b seen_mid vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ series pull-up
XMsee_na run_seen_b p1_int see_mid vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ set branch, p1 and run in series
XMsee_nb see_mid run_int vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ set branch, p1 and run in series
XMsee_nc run_seen_b run_seen vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ hold branch
XMsee_pa see_top p1_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pair of the AOI
XMsee_pb see_top run_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pair of the AOI
XMsee_pc run_seen_b run_seen see_top vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ series with the pair

XMheld_na run_held run_b_int vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMheld_nb run_held run_held_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMheld_pa held_mid run_b_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ series pull-up
XMheld_pb run_held run_held_b held_mid vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ series pull-up
XMset_na run_held_b p2_int set_mid vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ set branch, p2 and run seen in series
XMset_nb set_mid run_seen vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ set branch, p2 and run seen in series
XMset_nc run_held_b run_held vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ hold branch
XMset_pa set_top p2_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pair of the AOI
XMset_pb set_top run_seen vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pair of the AOI
XMset_pc run_held_b run_held set_top vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ series with the pair

* strobe from the falling p2 until p1 falls, only with run held
* The strobe stays high through p1 and falls with p1, after both integrators have isolated
* their sampling capacitors. A strobe that ended on its own, 9 ns after the decision, let
* ngspice step across its fall, and the retried step restarted the comparator from its
* precharged state, which then resolved the wrong way.
XMstb_na strobe_n run_held stb_mid1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ three deep, three times minimum
XMstb_nb stb_mid1 p2_n stb_mid2 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ three deep, three times minimum
XMstb_nc stb_mid2 p1_int vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ p1 or clock high
XMstb_nd stb_mid2 clk_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ p1 or clock high
XMstb_pa strobe_n run_held vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ parallel pull-up
XMstb_pb strobe_n p2_n vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ parallel pull-up
XMstb_pc stb_top p1_int vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, twice the width
XMstb_pd strobe_n clk_hv stb_top vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, twice the width
XMstb_on strobe strobe_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 50 fF of comparator and route
XMstb_op strobe strobe_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ 50 fF of comparator and route

* run sequence, first delay
XRseq1 run_int run_delay1 vss rppd w=0.5u l=38u b=0 $ about 20 kohm
XCseq1 run_delay1 vss cap_cmim w=11.5u l=11.5u $ 0.2 pF, 2.8 ns
XMrst_an reset run_delay1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 30 fF of switch gates and route
XMrst_ap reset run_delay1 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 30 fF of switch gates and route
XMrst_bn reset_b reset vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 30 fF of switch gates and route
XMrst_bp reset_b reset vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 30 fF of switch gates and route

* run sequence, second delay
XRseq2 reset_b run_delay2 vss rppd w=0.5u l=38u b=0 $ about 20 kohm
XCseq2 run_delay2 vss cap_cmim w=11.5u l=11.5u $ 0.2 pF, 2.8 ns

* feedback plate joins the output last and leaves it first
XMjoin_na join_b run_int join_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, twice minimum
XMjoin_nb join_mid run_delay2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, twice minimum
XMjoin_pa join_b run_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pull-up
XMjoin_pb join_b run_delay2 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pull-up
XMjoin_on join join_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 40 fF of switch gates and route
XMjoin_op join join_b vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 40 fF of switch gates and route

* offset storage opens first and closes last
XMstore_na store run_int vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMstore_nb store run_delay2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMstore_pa store_mid run_int vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XMstore_pb store run_delay2 store_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XMstore_bn store_b store vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 30 fF of switch gates and route
XMstore_bp store_b store vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 30 fF of switch gates and route

* vdda decoupling, 4 x 2.5 pF
* Each clock edge draws about 1 pC from vdda within a nanosecond for the phase drivers;
* these hold it locally.
XCdec1 vdda vss cap_cmim w=40.8u l=40.8u
XCdec2 vdda vss cap_cmim w=40.8u l=40.8u
XCdec3 vdda vss cap_cmim w=40.8u l=40.8u
XCdec4 vdda vss cap_cmim w=40.8u l=40.8u

* wire loads
Cw_clk_hv clk_hv vss 3f $ wire estimate
Cw_run run vss 3f $ wire estimate
Cw_clk_b clk_b vss 2f $ wire estimate
Cw_p1_busy p1_busy vss 3f $ wire estimate
Cw_p2_busy p2_busy vss 3f $ wire estimate
Cw_p1 p1 vss 10f $ wire estimate
Cw_p1_b p1_b vss 10f $ wire estimate
Cw_p1e p1e vss 10f $ wire estimate
Cw_p1e_b p1e_b vss 10f $ wire estimate
Cw_p2 p2 vss 10f $ wire estimate
Cw_p2_b p2_b vss 10f $ wire estimate
Cw_p2e p2e vss 10f $ wire estimate
Cw_p2e_b p2e_b vss 10f $ wire estimate
Cw_strobe strobe vss 5f $ wire estimate
Cw_store store vss 5f $ wire estimate
Cw_store_b store_b vss 5f $ wire estimate
Cw_reset reset vss 5f $ wire estimate
Cw_reset_b reset_b vss 5f $ wire estimate
Cw_join join vss 5f $ wire estimate
Cw_join_b join_b vss 5f $ wire estimate
.ends phase_gen

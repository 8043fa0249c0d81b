* phase_gen
.subckt phase_gen vdda vss clk_hv run p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe store store_b reset reset_b join join_b

* p2e driver, clock low and p1 down
* The NOR senses the driven p1 line, so p2e rises only once p1 is below the NOR's low trip
* point. It falls straight from the rising clock edge, with no gate in between.
XM2e_na p2e clk_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ pulls 150 fF of switch gates and route down at the clock edge
XM2e_nb p2e p1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds p2e low through p1
XM2e_pa p2e_mid clk_hv vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ series pair, wide for the 150 fF line
XM2e_pb p2e p1 p2e_mid vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ series pair, wide for the 150 fF line
XM2e_cn p2e_b p2e vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route
XM2e_cp p2e_b p2e vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route

* p2 follows p2e, sensed at the driven line
XM2s_n p2_n p2e vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the p2 drivers and the strobe delay
XM2s_p p2_n p2e vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ drives the p2 drivers and the strobe delay
XM2_on p2 p2_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route
XM2_op p2 p2_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route
XM2_bn p2_int p2_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2_bp p2_int p2_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM2_cn p2_b p2_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route
XM2_cp p2_b p2_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route

* strobe delay after p2e falls
* One slow stage of a single long channel sets the 3 ns, and the clock resets it at the falling
* edge together with p1e, so no gate of the delay switches after the phases have settled. The
* long NMOS has no stack node, since a series pair left one undriven at the operating point
* and the operating point at ss, 20 C and 3.3 V then failed.
XMd1_n d1_b p2_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ longest channel of the card, slow fall sets the delay
XMd1_pa d1_b p2_n vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ fast reset
XMd1_pb d1_b clk_hv vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ fast reset at the falling clock edge
XMd2_n p2_done d1_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ squares the slow edge, drives two gates
XMd2_p p2_done d1_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ squares the slow edge, drives two gates

* p1e delay after the strobe, covers the decision and the SR latch
XMd5_n d5_b p2_done vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ longest channel of the card, slow fall sets the delay
XMd5_p d5_b p2_done vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ fast reset
XMd6_n p1_go d5_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ squares the slow edge
XMd6_p p1_go d5_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ squares the slow edge

* p1e gate, clock high and the delay done
XM1go_na p1e_n p1_go p1go_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, twice the driver NMOS
XM1go_nb p1go_mid clk_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, twice the driver NMOS
XM1go_pa p1e_n clk_hv vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ parallel pull-up, falls p1e at the clock edge
XM1go_pb p1e_n p1_go vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ parallel pull-up

* p1e drivers
XM1e_on p1e p1e_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route
XM1e_op p1e p1e_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route
XM1e_bn p1e_int p1e_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1e_bp p1e_int p1e_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1e_cn p1e_b p1e_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route
XM1e_cp p1e_b p1e_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route

* p1 follows p1e, sensed at the driven line
XM1s_n p1_n p1e vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the p1 drivers
XM1s_p p1_n p1e vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ drives the p1 drivers
XM1_on p1 p1_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route
XM1_op p1 p1_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route
XM1_bn p1_int p1_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1_bp p1_int p1_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1_cn p1_b p1_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route
XM1_cp p1_b p1_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route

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

* strobe from the delayed p2e fall until p1e falls, only with run held
* The strobe stays high through p1e and falls with it, once both integrators have isolated
* their sampling capacitors, so the comparator's precharge kick lands on open bottom plates.
* A strobe that ended on its own, 9 ns after the decision, let ngspice step across its fall,
* and the retried step restarted the comparator from its precharged state, which then
* resolved the wrong way.
XMstb_na strobe_n run_held stb_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series with the pair, twice minimum
XMstb_nb stb_mid p2_done vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ delay done or p1e high
XMstb_nc stb_mid p1e_int vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ delay done or p1e high
XMstb_pa strobe_n run_held vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ parallel pull-up
XMstb_pb stb_top p2_done vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, twice the width
XMstb_pc strobe_n p1e_int stb_top vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, twice the width
XMstb_on strobe strobe_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 50 fF of comparator and route
XMstb_op strobe strobe_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ 50 fF of comparator and route

* run sequence, first delay
XMq1_n q1 run_b_int vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel, sets the delay
XMq1_p q1 run_b_int vdda vdda sg13_hv_pmos w=0.6u l=4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ long channel, sets the delay
XMrst_an reset q1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 30 fF of switch gates and route
XMrst_ap reset q1 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 30 fF of switch gates and route
XMrst_bn reset_b reset vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 30 fF of switch gates and route
XMrst_bp reset_b reset vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 30 fF of switch gates and route

* run sequence, second delay
XMq2_n q2_b reset_b vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel, sets the delay
XMq2_p q2_b reset_b vdda vdda sg13_hv_pmos w=0.6u l=4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ long channel, sets the delay
XMq3_n run_late q2_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ squares the slow edge
XMq3_p run_late q2_b vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ squares the slow edge

* feedback plate joins the output last and leaves it first
XMjoin_na join_b run_int join_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, twice minimum
XMjoin_nb join_mid run_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, twice minimum
XMjoin_pa join_b run_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pull-up
XMjoin_pb join_b run_late vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pull-up
XMjoin_on join join_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 40 fF of switch gates and route
XMjoin_op join join_b vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 40 fF of switch gates and route

* offset storage opens first and closes last
XMstore_na store run_int vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMstore_nb store run_late vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMstore_pa store_mid run_int vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XMstore_pb store run_late store_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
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

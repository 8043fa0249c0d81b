* phase_gen
.subckt phase_gen vdda vss clk_hv run p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe store store_b reset reset_b join join_b

* clock complement
XMclk_n clk_b clk_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives one NOR input
XMclk_p clk_b clk_hv vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ balanced with 1u NMOS

* p1 gate, clock high and p2 released
* A small keeper holds the inner node of each series pull-up at vdda while its lower
* device is off. Left floating, that node ran away in Newton at the next clock edge.
XM1go_na p1_go clk_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM1go_nb p1_go p2_busy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM1go_pa p1_go_mid clk_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XM1go_pb p1_go p2_busy p1_go_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XM1go_k p1_go_mid p2_hold_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds p1_go_mid while p2_busy is high

* p1e drivers
XM1e_an p1e_n p1_go vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1e_ap p1e_n p1_go vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1e_bn p1e_int p1e_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1e_bp p1e_int p1e_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM1e_on p1e p1e_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM1e_op p1e p1e_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns
XM1e_cn p1e_b p1e_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM1e_cp p1e_b p1e_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns

* Delays and hold-offs are inverter chains. An RC ramp into an inverter switched it
* inside one long transient step, and the retried step then lost Newton convergence.
* p1e to p1 delay, six inverters into 30 fF each
XM1e_dn p1e_copy p1e_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the chain alone
XM1e_dp p1e_copy p1e_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the chain alone
XM1d1_n p1_chain1 p1e_copy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1d1_p p1_chain1 p1e_copy vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1d1 p1_chain1 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM1d2_n p1_chain2 p1_chain1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1d2_p p1_chain2 p1_chain1 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1d2 p1_chain2 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM1d3_n p1_chain3 p1_chain2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1d3_p p1_chain3 p1_chain2 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1d3 p1_chain3 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM1d4_n p1_chain4 p1_chain3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1d4_p p1_chain4 p1_chain3 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1d4 p1_chain4 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM1d5_n p1_chain5 p1_chain4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1d5_p p1_chain5 p1_chain4 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1d5 p1_chain5 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM1d6_n p1_delay p1_chain5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1d6_p p1_delay p1_chain5 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1d6 p1_delay vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM1_an p1_n p1_delay vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1_ap p1_n p1_delay vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XM1_bn p1_int p1_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM1_bp p1_int p1_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver

* p1 drivers
XM1_on p1 p1_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM1_op p1 p1_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns
XM1_cn p1_b p1_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM1_cp p1_b p1_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns

* p1 hold-off, fourteen inverters into 80 fF each
XM1h_dn p1_copy p1_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the chain alone
XM1h_dp p1_copy p1_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the chain alone
XM1h1_n p1_hold1 p1_copy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h1_p p1_hold1 p1_copy vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h1 p1_hold1 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h2_n p1_hold2 p1_hold1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h2_p p1_hold2 p1_hold1 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h2 p1_hold2 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h3_n p1_hold3 p1_hold2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h3_p p1_hold3 p1_hold2 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h3 p1_hold3 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h4_n p1_hold4 p1_hold3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h4_p p1_hold4 p1_hold3 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h4 p1_hold4 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h5_n p1_hold5 p1_hold4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h5_p p1_hold5 p1_hold4 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h5 p1_hold5 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h6_n p1_hold6 p1_hold5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h6_p p1_hold6 p1_hold5 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h6 p1_hold6 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h7_n p1_hold7 p1_hold6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h7_p p1_hold7 p1_hold6 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h7 p1_hold7 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h8_n p1_hold8 p1_hold7 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h8_p p1_hold8 p1_hold7 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h8 p1_hold8 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h9_n p1_hold9 p1_hold8 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h9_p p1_hold9 p1_hold8 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h9 p1_hold9 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h10_n p1_hold10 p1_hold9 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h10_p p1_hold10 p1_hold9 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h10 p1_hold10 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h11_n p1_hold11 p1_hold10 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h11_p p1_hold11 p1_hold10 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h11 p1_hold11 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h12_n p1_hold12 p1_hold11 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h12_p p1_hold12 p1_hold11 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h12 p1_hold12 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h13_n p1_hold13 p1_hold12 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h13_p p1_hold13 p1_hold12 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h13 p1_hold13 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h14_n p1_hold p1_hold13 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h14_p p1_hold p1_hold13 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC1h14 p1_hold vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM1h_an p1_hold_n p1_hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM1h_ap p1_hold_n p1_hold vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XM1h_bn p1_busy p1_hold_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one NOR input
XM1h_bp p1_busy p1_hold_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives one NOR input

* p2 gate, clock low and p1 released
XM2go_na p2_go clk_hv vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM2go_nb p2_go p1_busy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XM2go_pa p2_go_mid clk_hv vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XM2go_pb p2_go p1_busy p2_go_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pull-up, twice the single width
XM2go_k p2_go_mid p1_hold_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds p2_go_mid while p1_busy is high

* p2e drivers
XM2e_an p2e_n p2_go vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2e_ap p2e_n p2_go vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM2e_bn p2e_int p2e_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2e_bp p2e_int p2e_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver
XM2e_on p2e p2e_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM2e_op p2e p2e_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns
XM2e_cn p2e_b p2e_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM2e_cp p2e_b p2e_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns

* p2e to p2 delay, six inverters into 30 fF each
XM2e_dn p2e_copy p2e_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the chain alone
XM2e_dp p2e_copy p2e_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the chain alone
XM2d1_n p2_chain1 p2e_copy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2d1_p p2_chain1 p2e_copy vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2d1 p2_chain1 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM2d2_n p2_chain2 p2_chain1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2d2_p p2_chain2 p2_chain1 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2d2 p2_chain2 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM2d3_n p2_chain3 p2_chain2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2d3_p p2_chain3 p2_chain2 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2d3 p2_chain3 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM2d4_n p2_chain4 p2_chain3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2d4_p p2_chain4 p2_chain3 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2d4 p2_chain4 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM2d5_n p2_chain5 p2_chain4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2d5_p p2_chain5 p2_chain4 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2d5 p2_chain5 vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM2d6_n p2_delay p2_chain5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2d6_p p2_delay p2_chain5 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2d6 p2_delay vss cap_cmim w=4.5u l=4.5u $ 30 fF, sets the stage delay
XM2_an p2_n p2_delay vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2_ap p2_n p2_delay vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XM2_bn p2_int p2_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pre-driver
XM2_bp p2_int p2_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ pre-driver

* p2 drivers
XM2_on p2 p2_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM2_op p2 p2_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns
XM2_cn p2_b p2_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 150 fF of switch gates and route in about 1 ns
XM2_cp p2_b p2_int vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 150 fF of switch gates and route in about 1 ns

* p2 hold-off, fourteen inverters into 80 fF each
XM2h_dn p2_copy p2_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the chain alone
XM2h_dp p2_copy p2_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ drives the chain alone
XM2h1_n p2_hold1 p2_copy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h1_p p2_hold1 p2_copy vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h1 p2_hold1 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h2_n p2_hold2 p2_hold1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h2_p p2_hold2 p2_hold1 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h2 p2_hold2 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h3_n p2_hold3 p2_hold2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h3_p p2_hold3 p2_hold2 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h3 p2_hold3 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h4_n p2_hold4 p2_hold3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h4_p p2_hold4 p2_hold3 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h4 p2_hold4 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h5_n p2_hold5 p2_hold4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h5_p p2_hold5 p2_hold4 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h5 p2_hold5 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h6_n p2_hold6 p2_hold5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h6_p p2_hold6 p2_hold5 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h6 p2_hold6 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h7_n p2_hold7 p2_hold6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h7_p p2_hold7 p2_hold6 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h7 p2_hold7 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h8_n p2_hold8 p2_hold7 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h8_p p2_hold8 p2_hold7 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h8 p2_hold8 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h9_n p2_hold9 p2_hold8 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h9_p p2_hold9 p2_hold8 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h9 p2_hold9 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h10_n p2_hold10 p2_hold9 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h10_p p2_hold10 p2_hold9 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h10 p2_hold10 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h11_n p2_hold11 p2_hold10 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h11_p p2_hold11 p2_hold10 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h11 p2_hold11 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h12_n p2_hold12 p2_hold11 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h12_p p2_hold12 p2_hold11 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h12 p2_hold12 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h13_n p2_hold13 p2_hold12 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h13_p p2_hold13 p2_hold12 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h13 p2_hold13 vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h14_n p2_hold p2_hold13 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h14_p p2_hold p2_hold13 vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
XC2h14 p2_hold vss cap_cmim w=7.3u l=7.3u $ 80 fF, sets the stage delay
XM2h_an p2_hold_n p2_hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum inverter
XM2h_ap p2_hold_n p2_hold vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ minimum inverter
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
* Every gate is at most two deep, and the input that is steady at each strobe edge sits at
* the rail end of its stack. An inner node then stays tied to the rail while the other
* input switches, because a floating inner node made Newton run away in the transient.

* run held and p2 low
XMarm_na arm_n p2_n arm_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, twice minimum
XMarm_nb arm_mid run_held vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ steady during a conversion, holds arm_mid
XMarm_pa arm_n p2_n vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pull-up
XMarm_pb arm_n run_held vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ parallel pull-up

* p1 or clock high
XMopen_na open_n p1_int vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMopen_nb open_n clk_hv vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMopen_pa open_mid clk_hv vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ clock is low when p1 falls, holds open_mid
XMopen_pb open_n p1_int open_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pair, twice the single width
XMopen_k open_mid p1_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds open_mid while p1_int is high

* both, then two inverters to the comparator
XMstb_na strobe_int arm_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMstb_nb strobe_int open_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel pull-down
XMstb_pa stb_mid open_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ open_n is low when the strobe rises, holds stb_mid
XMstb_pb strobe_int arm_n stb_mid vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ series pair, twice the single width
XMstb_bn strobe_n strobe_int vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pre-driver
XMstb_bp strobe_n strobe_int vdda vdda sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ pre-driver
XMstb_on strobe strobe_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 60 fF of comparator and route in under 1 ns
XMstb_op strobe strobe_n vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 60 fF of comparator and route in under 1 ns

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

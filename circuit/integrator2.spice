* integrator2
.subckt integrator2 vdda vss vcm in p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b store store_b reset reset_b join join_b ibias out
Xcore vdda vss vcm in p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b store store_b reset reset_b join join_b ibias out out sum inn integrator2_core
.ends integrator2

* The ota output (drive), summing node and inverting input are ports of the core so
* that the stability testbench can open the loop and bias the floating nodes.
.subckt integrator2_core vdda vss vcm in p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b store store_b reset reset_b join join_b ibias out drive sum inn

* amplifier
Xota vdda vss vcm inn drive ibias ota

* capacitors, plus pin towards the summing node
XCS2 bot top cap_cmim w=18.2u l=18.2u
* 0.5 pF unit
XCF2A sum fb cap_cmim w=18.2u l=18.2u
XCF2B sum fb cap_cmim w=18.2u l=18.2u
* Cf2 of two Cs2 units
XCAZA inn sum cap_cmim w=18.2u l=18.2u
XCAZB inn sum cap_cmim w=18.2u l=18.2u
* 1 pF keeps the stored offset residue far below 2 mV

* top plate to input on p1, to vcm on p2
XT1N top p1 in vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XT1P top p1_b in vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XT2N top p2 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XT2P top p2_b vcm vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* complementary because the input spans vcm +- 0.5 V

* bottom plate to vcm on p1e
XS1N bot p1e vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XS1P bot p1e_b vcm vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XD1N bot p1e_b bot vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XD1P bot p1e bot vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* small, equal n and p at vcm so that their charges cancel; half-size dummies

* bottom plate to summing node on p2e
XS2N bot p2e sum vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XS2P bot p2e_b sum vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XD2N sum p2e_b sum vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XD2P sum p2e sum vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XD3N bot p2e_b bot vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XD3P bot p2e bot vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* offset storage while run is low, opens first
XSZN out store inn vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSZP out store_b inn vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XDZN inn store_b inn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDZP inn store inn vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* summing node and feedback plate to vcm while run is low
XSSN sum reset vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSSP sum reset_b vcm vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XDSN sum reset_b sum vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDSP sum reset sum vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSFN fb reset vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSFP fb reset_b vcm vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* feedback plate to output while run is high
XSON out join fb vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XSOP out join_b fb vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* wide for a low resistance in the feedback path; its charge only meets the driven output

* wire estimates
Cw_top top vss 5f
Cw_bot bot vss 3f
Cw_sum sum vss 3f
Cw_fb fb vss 3f
Cw_out out vss 5f
.ends integrator2_core

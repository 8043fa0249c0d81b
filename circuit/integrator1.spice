* integrator1
.subckt integrator1 vdda vss vcm vx vbe p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b bit bit_b store store_b reset reset_b join join_b ibias out
Xcore vdda vss vcm vx vbe p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b bit bit_b store store_b reset reset_b join join_b ibias out out sum inn vcmh integrator1_core
.ends integrator1

* The ota output (drive), summing node, inverting input and held vcm are ports of the core so
* that the stability testbench can open the loop and bias the floating nodes.
.subckt integrator1_core vdda vss vcm vx vbe p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b bit bit_b store store_b reset reset_b join join_b ibias out drive sum inn vcmh

* amplifier, referred to the held vcm
Xota vdda vss vcmh inn drive ibias ota

* vcm held through each integrate phase
* The bottom plate of Cs1 samples against vcm at the end of p1e and gives up its charge against the
* summing node at the end of p2e. A vcm that moves between the two instants puts Cs1 times the step
* into integrator1 with the same sign for either bit: 4.1 mV of v1 a cycle while vdda ramps at
* 33 V/ms. vcmh follows vcm through p1e and holds the value of the end of p1e through p2e, and the
* ota and the summing-node reset take vcmh, so both instants see one reference voltage. While run
* is low the reset switch drives vcmh too, so the node is never left to leakage.
XSHN vcmh p1e vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as the bottom-plate switch, settles 2 pF within p1e
XDHN vcmh p1e_b vcmh vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ half-size dummy, takes back the channel charge left on vcmh
XSRN vcmh reset vcm vss sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u $ drives vcmh while run is low, as wide as the summing-node reset that it recharges after each wake-cycle dump
XCHA vcmh vss cap_cmim w=25.75u l=25.75u
XCHB vcmh vss cap_cmim w=25.75u l=25.75u
* 2 pF, two units: with it the whole error charge of integrator1 stays within
* 0.06 fC at tt, ss_cold and ff_hot (errcharge bench), against 0.1 fC

* capacitors, plus pin towards the summing node
XCS1 bot top cap_cmim w=25.75u l=25.75u
* 1 pF unit
XCF1A sum fb cap_cmim w=25.75u l=25.75u
XCF1B sum fb cap_cmim w=25.75u l=25.75u
* Cf1 of two Cs1 units
XCAZA inn sum cap_cmim w=25.75u l=25.75u
XCAZB inn sum cap_cmim w=25.75u l=25.75u
XCAZC inn sum cap_cmim w=25.75u l=25.75u
XCAZD inn sum cap_cmim w=25.75u l=25.75u
* 4 pF holds the stored offset against switch charge and leakage. inn also has several fF to fixed
* nodes, which take charge from the store when vcm moves: with 2 pF the summing node rose 0.8 mV
* against vcmh while vdda and vcm still ramped in the first cycles of a conversion.

* steer top plate by bit
* The steering gates take the early phases. Their two gate stages put each top-plate edge
* after the bottom-plate edge, as the late phases would, and they switch together with the
* late-phase drivers instead of after them, which saves two switching steps at each edge.
XNV1 nvx p1e vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNV2 nvx bit_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNV3 nvx p1e nvxs vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNV4 nvxs bit_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIV1 gvx nvx vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIV2 gvx nvx vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* minimum static gates, timing is set by the phases

XNB1 nvbe p2e vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNB2 nvbe bit vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNB3 nvbe p2e nvbes vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNB4 nvbes bit vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIB1 gvbe nvbe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIB2 gvbe nvbe vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

XNA1 na p2e vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNA2 na bit_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNA3 na p2e nas vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNA4 nas bit_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNC1 nc p1e vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNC2 nc bit vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNC3 nc p1e ncs vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNC4 ncs bit vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNG1 gvss na vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNG2 gvss nc vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNG3 gvss na ngs vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNG4 ngs nc vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* top plate switches
XSVX top gvx vx vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSGN top gvss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSBE top gvbe vbe vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* nmos alone is enough below 0.8 V, and its charge lands on a floating plate

* bottom plate to vcm on p1e
XS1N bot p1e vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XD1N bot p1e_b bot vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* NMOS alone on bot, sum and inn: at 140 C a PMOS drain into its vdda well leaks about
* 14 pA per um of width, a hundred times the NMOS, and that current integrates on Cf1.
* The half-size dummies take back the channel charge that the switch leaves on its side.

* bottom plate to summing node on p2e
XS2N bot p2e sum vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XD2N sum p2e_b sum vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XD3N bot p2e_b bot vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* offset storage while run is low, opens first
XSZN out store inn vss sg13_hv_nmos w=0.68u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.96u pd=1.96u
XDZN inn store_b inn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* The switch is wider than twice its dummy because on the slow store edge the ota output
* takes more than half of its channel charge. Any charge left on inn shifts the summing
* node from vcm, and the bottom plate then carries that shift into the integrator every cycle.

* summing node to the held vcm and feedback plate to vcm while run is low
* The summing node resets to vcmh, the voltage the ota holds it at, so the stored offset
* carries no difference between vcm and vcmh. While run is low the bit is 0, so every wake
* cycle still samples VX and dumps Cs1 VX into the summing node in p2, and the reset must
* settle that before store opens at the end of the last one. At ss, 3.0 V and 140 C a 0.6 um
* switch left the node 1.5 mV below vcmh, which the offset store kept as 1.6 fC of error charge
* a cycle.
XSSN sum reset vcmh vss sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u $ four times that switch
XDSN sum reset_b sum vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ half-size dummy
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
Cw_out out vss 10f
Cw_vcm vcm vss 10f
Cw_vcmh vcmh vss 5f
.ends integrator1_core

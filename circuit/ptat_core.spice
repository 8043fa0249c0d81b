* ptat core
.subckt ptat_core vdda vss enable enable_b e2 vx vbe ibias_ota1 ibias_ota2 ready

* set up the 1:10 pair
* The array is six rows of 13. Q1 takes the middle place of the four inner rows, Q2 the other
* inner places, and dummies fill the outer ring.
XQ1_1 c1 c1 vss vss npn13G2 Nx=1 ; Q1 unit
XQ1_2 c1 c1 vss vss npn13G2 Nx=1 ; Q1 unit
XQ1_3 c1 c1 vss vss npn13G2 Nx=1 ; Q1 unit
XQ1_4 c1 c1 vss vss npn13G2 Nx=1 ; Q1 unit
XQ2_1 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_2 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_3 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_4 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_5 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_6 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_7 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_8 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_9 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_10 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_11 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_12 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_13 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_14 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_15 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_16 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_17 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_18 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_19 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_20 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_21 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_22 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_23 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_24 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_25 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_26 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_27 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_28 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_29 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_30 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_31 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_32 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_33 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_34 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_35 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_36 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_37 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_38 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_39 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQ2_40 c2 c1 e2 vss npn13G2 Nx=1 ; Q2 unit
XQD1 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD2 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD3 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD4 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD5 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD6 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD7 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD8 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD9 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD10 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD11 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD12 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD13 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD14 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD15 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD16 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD17 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD18 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD19 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD20 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD21 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD22 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD23 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD24 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD25 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD26 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD27 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD28 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD29 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD30 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD31 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD32 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD33 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD34 vss vss vss vss npn13G2 Nx=1 ; dummy

* cascode the collectors
* The diode-connected cascode on Q1 sets the shared gate, so Q2's collector sits within
* about 2 mV of Q1's and neither can rise much above VBE, in start-up too.
XMN1 cas cas c1 vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide for a low VGS, keeps cas near 1.7 V
XMN2 pg cas c2 vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XMN1

* mirror I into every branch
* Each unit is two halves placed point-symmetric about the centre of a two-row array.
* The diode is on the Q2 side, so the Q1-side unit runs at almost the same VSD.
XMP1a cas pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit, long for matching and output resistance
XMP1b cas pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMP2a pg pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit, mirror diode
XMP2b pg pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit, mirror diode
XMPX1a vx pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit, vx takes two units
XMPX1b vx pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPX2a vx pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPX2b vx pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPVa vbe pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPVb vbe pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPO1a ibias_ota1 pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPO1b ibias_ota1 pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPO2a ibias_ota2 pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPO2b ibias_ota2 pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit
XMPSa sense pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit, feeds the start-up detector
XMPSb copy pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit, feeds the headroom check
XMPD1 vdda vdda vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dummy
XMPD2 vdda vdda vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dummy
XMPD3 vdda vdda vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dummy
XMPD4 vdda vdda vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dummy

* invert enable locally
* Every power-down device runs from enable or this inverter and none from enable_b, so
* enable = 0 turns the core off even with enable_b low too (vddd absent).
XMPE disable enable vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; l=1u for leakage
XMNE disable enable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; l=1u for leakage

* power down
XMPU pg enable vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns every mirror unit off, l=1u for leakage
XMNC cas disable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the cascode gate
XMND sense disable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the detector

* detect the running loop
* Sense rises once the mirror copy beats a fixed 0.8 uA sink, and start then releases the
* injector. This check has no headroom of its own and can flip while a slow vdda ramp is still
* below a volt, so it never raises ready alone. The sink is a stack of narrow 10 um channels,
* the longest the hv card covers.
XMNL0 sense enable leak0 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink switch, small gate
XMNL1 leak0 vdda leak1 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink, twelve in series give about 0.8 uA
XMNL2 leak1 vdda leak2 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL3 leak2 vdda leak3 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL4 leak3 vdda leak4 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL5 leak4 vdda leak5 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL6 leak5 vdda leak6 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL7 leak6 vdda leak7 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL8 leak7 vdda leak8 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL9 leak8 vdda leak9 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL10 leak9 vdda leak10 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL11 leak10 vdda leak11 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMNL12 leak11 vdda vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.34u pd=1.34u ; sink stack
XMPI start sense vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, l=1u for leakage
XMNI start sense vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter

* check the headroom
* The other copy half drives headroom through XMPH against a quarter-size replica of the Q1
* branch on the same cascode gate. Both currents follow the loop current, so the comparison
* holds in subthreshold too, and XMPH passes the quarter only once vdda exceeds cas + VTP, which
* lies above the level where the mirror and the cascodes saturate (about 0.6 V above it at tt).
XMPH headroom cas copy vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, so the trip at ss_cold stays 0.25 V below 3.0 V
XMNK headroom cas sink_c vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; XMN1 at a quarter of its width
XQK sink_c sink_c vss vss npn13G2 Nx=1 ; one Q1 unit, diode-connected so it cannot saturate
XMNH headroom start vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds headroom low while the injector runs or the core is off

* combine the checks
* The series pull-down keeps ready_b high while both inputs float near mid-rail, as they do
* below about 0.9 V on a slow ramp.
XMPG1 ready_b headroom vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand, l=1u for leakage
XMPG2 ready_b sense vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand, l=1u for leakage
XMNG1 ready_b headroom ready_stack vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand, l=1u for leakage
XMNG2 ready_stack sense vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand, l=1u for leakage

* kick the loop
* Start swings rail to rail, so the injector sits at VGS = 0 once the loop runs.
XMNS1 pg start inject1 vss sg13_hv_nmos w=0.5u l=7.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long pair, limits the kick to a few uA
XMNS2 inject1 start inject vss sg13_hv_nmos w=0.5u l=7.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; second half of the injector
XMNS3 inject enable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; enable switch

* drive ready
XMPR ready ready_b vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the route to ls_down
XMNR ready ready_b vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output inverter
.ends ptat_core

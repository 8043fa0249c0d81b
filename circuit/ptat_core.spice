* ptat core
.subckt ptat_core vdda vss enable enable_b e2 vx vbe ibias_ota1 ibias_ota2 ready

* set up the 1:10 pair
* Placed as one row, Q2 units five on each side of Q1, a dummy at each end.
XQ1 c1 c1 vss vss npn13G2 Nx=1 selft=0 ; unit
XQ2a c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2b c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2c c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2d c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2e c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2f c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2g c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2h c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2i c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQ2j c2 c1 e2 vss npn13G2 Nx=1 selft=0 ; unit
XQD1 vss vss vss vss npn13G2 Nx=1 selft=0 ; dummy
XQD2 vss vss vss vss npn13G2 Nx=1 selft=0 ; dummy

* cascode the collectors
* The diode-connected cascode on Q1 sets the shared gate, so Q2's collector sits within
* about 2 mV of Q1's and neither can rise much above VBE, in start-up too.
XMN1 cas cas c1 vss sg13_hv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; wide for a low VGS, keeps cas near 1.7 V
XMN2 pg cas c2 vss sg13_hv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; matches XMN1

* mirror I into every branch
* The diode is on the Q2 side, so the Q1-side unit runs at almost the same VSD.
XMP1 cas pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; unit, long for matching and output resistance, VSG 1.3 V
XMP2 pg pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; unit, mirror diode
XMPX1 vx pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; unit, vx takes two
XMPX2 vx pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; unit, vx takes two
XMPV vbe pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; unit
XMPO1 ibias_ota1 pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; unit
XMPO2 ibias_ota2 pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; unit
XMPS copy pg vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; unit, feeds the detector
XMPD1 vdda vdda vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; dummy
XMPD2 vdda vdda vdda vdda sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; dummy

* invert enable locally
* Every power-down device runs from enable or this inverter and none from enable_b, so
* enable = 0 turns the core off even with enable_b low too (vddd absent).
XMPE disable enable vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; l=1u for leakage
XMNE disable enable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; l=1u for leakage

* power down
XMPU pg enable vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; turns every mirror unit off, l=1u for leakage
XMNC cas disable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; parks the cascode gate
XMND sense disable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; clears the detector

* detect the running loop
* Sense rises only while the mirror copy beats a fixed 0.8 uA sink and vdda clears
* cas + VTP, so ready cannot rise on a supply too low for the mirror.
XMPH sense cas copy vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; headroom check, on once vdda > cas + VTP
XMNL0 sense enable leak0 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; sink switch, small gate
XMNL1 leak0 vdda leak1 vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; sink, 200u stack for 0.8 uA
XMNL2 leak1 vdda leak2 vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; sink stack
XMNL3 leak2 vdda leak3 vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; sink stack
XMNL4 leak3 vdda vss vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; sink stack
XMPI start sense vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; inverter, l=1u for leakage
XMNI start sense vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; inverter

* kick the loop
* Start swings rail to rail, so the injector sits at VGS = 0 once the loop runs.
XMNS1 pg start inject vss sg13_hv_nmos w=0.5u l=15u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; long, limits the kick to a few uA
XMNS2 inject enable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; enable switch

* drive ready
XMPR ready start vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; drives the route to ls_down
XMNR ready start vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output inverter

* wires
Cw_pg pg vss 6f ; wire estimate
Cw_cas cas vss 3f ; wire estimate
Cw_c1 c1 vss 4f ; wire estimate
Cw_c2 c2 vss 4f ; wire estimate
Cw_e2 e2 vss 4f ; wire estimate
Cw_vx vx vss 5f ; wire estimate
Cw_vbe vbe vss 5f ; wire estimate
Cw_ibias_ota1 ibias_ota1 vss 10f ; wire estimate
Cw_ibias_ota2 ibias_ota2 vss 10f ; wire estimate
Cw_ready ready vss 10f ; wire estimate
Cw_enable enable vss 5f ; wire estimate
Cw_enable_b enable_b vss 3f ; wire estimate
.ends ptat_core

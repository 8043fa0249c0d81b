* ota
.subckt ota vdda vss inp inn out ibias

* bias reference
XMB0 ibias ibias vss vss sg13_hv_nmos w=5u l=4u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* long unit devices so that every mirror shares one current density

* pmos gate reference
XMB1 vbp ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMBP0 vbp vbp vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* pmos cascode gate
XMB2 vbpc ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMBPC vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* narrow and long to drop one saturation voltage more than the cascodes

* nmos cascode gate
XMBP1 vbnc vbp vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMBNC vbnc vbnc vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* narrow and long to drop one saturation voltage more than the cascodes

* tail and input pair
XMT tail ibias vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XM1 folda inp tail vss sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XM2 foldb inn tail vss sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* wide for gm in weak inversion, 1u for matching at a small folding-node load

* folding sources
XMPSA folda vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3.8p ps=41.2u pd=20.76u
XMPSB foldb vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3.8p ps=41.2u pd=20.76u
* Each source carries 1.25 times the whole tail current, so a cascode branch keeps a quarter of it
* with the pair fully steered. At 1.0 times the branch starved and left mira or out on nothing
* but leakage, which the operating point could not solve from zero.
* two 10u fingers on a shared inner drain stay inside the card's width and halve the drain junction

* pmos cascodes
XMPCA mira vbpc folda vdda sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMPCB out vbpc foldb vdda sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* nmos cascode mirror
XMNCA mira vbnc sinka vss sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMNCB out vbnc sinkb vss sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMNSA sinka mira vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMNSB sinkb mira vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* output compensation
XCC out vss cap_cmim w=18.2u l=18.2u
* 0.5 pF holds the lightly loaded gap and hold states near 65 degrees

* wire estimates
Cw_out out vss 5f
Cw_inn inn vss 3f
Cw_inp inp vss 3f
Cw_ibias ibias vss 10f
.ends ota

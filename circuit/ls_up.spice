* ls_up
.subckt ls_up vdda vddd vss in out out_b

* input complement at vddd
XMinv_n in_b in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one 3u gate
XMinv_p in_b in vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ hv PMOS is weak at 1.08 V

* input stacks, cut by vddd itself
* The vddd device holds each stack firmly off when vddd is absent, because in and
* in_b then float near ground and would leak against the pull-ups.
XMset set_b in set_tail vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ stack of two beats the latch PMOS at 1.08 V
XMset_en set_tail vddd vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ stack of two beats the latch PMOS at 1.08 V
XMreset reset_b in_b reset_tail vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ stack of two beats the latch PMOS and keeper
XMreset_en reset_tail vddd vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ stack of two beats the latch PMOS and keeper

* cross-coupled latch
XMset_p set_b reset_b vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, so the inputs win at every corner
XMreset_p reset_b set_b vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, so the inputs win at every corner

* both nodes high without vddd, so out and out_b are low
* The weak pull-up fights the set stack only while in is high. Once both latch nodes
* are high the NAND turns the keeper on and holds reset_b up, which no normal state does.
XMweak1 weak1 in vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stack of five 10u channels, about 0.2 uA while in is high
XMweak2 weak2 in weak1 vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stack of five 10u channels
XMweak3 weak3 in weak2 vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stack of five 10u channels
XMweak4 weak4 in weak3 vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stack of five 10u channels
XMweak5 set_b in weak4 vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stack of five 10u channels
XMboth_na both_n set_b both_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMboth_nb both_mid reset_b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMboth_pa both_n set_b vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum pull-up
XMboth_pb both_n reset_b vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum pull-up
XMkeep reset_b both_n vdda vdda sg13_hv_pmos w=0.3u l=3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weaker than the reset stack
* gate capacitors from vdda lift both latch nodes with a vdda ramp
XMlift reset_b vdda reset_b vss sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ outweighs the reset_b capacitance to vss
XMlift_set set_b vdda set_b vss sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds out low until the weak pull-up takes over

* output buffers
XMout_n out set_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives a few gates and the route
XMout_p out set_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ balanced with 1u NMOS
XMoutb_n out_b reset_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives a few gates and the route
XMoutb_p out_b reset_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ balanced with 1u NMOS

* wire loads
Cw_in in vss 2f $ wire estimate
Cw_out out vss 5f $ wire estimate
Cw_out_b out_b vss 5f $ wire estimate
.ends ls_up

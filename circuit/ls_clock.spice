* ls_clock
.subckt ls_clock vdda vddd vss in out out_b

* input complement at vddd
XMinv_n in_b in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one 3u gate
XMinv_p in_b in vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ hv PMOS is weak at 1.08 V

* pull-down stacks, lower device on vddd
* With vddd present the lower device is on, so the tail of each stack is driven to vss
* whichever way the input stands and no node is left to subthreshold currents.
XMset set_b in set_tail vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ stack of two beats the latch PMOS at 1.08 V
XMset_en set_tail vddd vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same width as the input device
XMreset reset_b in_b reset_tail vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ matches the set side
XMreset_en reset_tail vddd vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same width as the input device

* cross-coupled PMOS
XMset_p set_b reset_b vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, so the stacks win at ss, 1.08 V and 3.6 V
XMreset_p reset_b set_b vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, so the stacks win at ss, 1.08 V and 3.6 V

* latch leakers
* A vdda ramp with vddd absent couples both latch nodes up through the output PMOS gates, and
* the off stacks leak too little to bring the low one down, so its output inverter drew tens
* of microamperes. These always-off devices pull the low node to vss by leakage.
XMset_leak set_b vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ outleaks the off stack and the latch PMOS
XMreset_leak reset_b vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ outleaks the off stack and the latch PMOS

* output inverters
XMout_n out set_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives phase_gen's input and the route
XMout_p out set_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ balanced with 1u NMOS
XMoutb_n out_b reset_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal load on both latch nodes
XMoutb_p out_b reset_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ equal load on both latch nodes

* wire loads
Cw_in in vss 2f $ wire estimate
Cw_out out vss 5f $ wire estimate
Cw_out_b out_b vss 5f $ wire estimate
.ends ls_clock

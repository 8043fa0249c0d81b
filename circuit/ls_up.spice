* ls_up
.subckt ls_up vdda vddd vss in out out_b

* input complement at vddd
XMinv_n in_b in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one 3u gate
XMinv_p in_b in vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ hv PMOS is weak at 1.08 V

* pull-down stacks, lower device on vddd
XMset set_b in set_tail vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ stack of two beats the latch PMOS at 1.08 V
XMset_en set_tail vddd vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same width as the input device
XMreset reset_b in_b reset_tail vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ matches the set side
XMreset_en reset_tail vddd vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same width as the input device

* cross-coupled PMOS
XMset_p set_b reset_b vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, so the stacks win at ss, 1.08 V and 3.6 V
XMreset_p reset_b set_b vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, so the stacks win at ss, 1.08 V and 3.6 V

* vddd detector, absent high without vddd
* With vddd present the stack holds absent at vss and only leakage flows. Nothing turns on
* when vddd falls, so the leakers' off-state current lifts absent instead. That took about
* 5 us at ff and 140 C and takes milliseconds or longer at 27 C and below. A vdda ramp with
* vddd absent lifts absent through the lift capacitor. absent has no keeper, because a keeper
* flipped by leakage alone made the whole-circuit transient stop at its onset.
XMdet_n1 absent vddd det_mid1 vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stack of three long devices leaks little
XMdet_n2 det_mid1 vddd det_mid2 vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stack of three long devices leaks little
XMdet_n3 det_mid2 vddd vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stack of three long devices leaks little
XMdet_leak1 absent vdda vdda vdda sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ always off, its leakage outweighs the stack's
XMdet_leak2 absent vdda vdda vdda sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ always off, its leakage outweighs the stack's
XMdet_lift absent vdda absent vss sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ couples absent up with a vdda ramp

* detector inverters
* off cuts the pull-up of present, so present stays low and draws no current however slowly
* absent rises past the NMOS threshold. The off stack undoes the cut when vddd returns.
XMpres_n present absent vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small gate, low threshold with the weak PMOS
XMpres_cut pres_mid off vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, in series with the weak PMOS
XMpres_p present absent pres_mid vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak, low threshold
XMoff_n off present vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives five gates
XMoff_p off present vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak, the off stack beats it at 1.08 V
XMoff_en1 off vddd off_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ stack of two beats the weak PMOS at 1.08 V
XMoff_en2 off_mid vddd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ stack of two beats the weak PMOS at 1.08 V

* both latch nodes high without vddd
* The stacks are off then, so a latch node would float and follow the output edges below
* ground. With vddd present these devices are off.
XMdef_set set_b present vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weaker than a stack, no hurry
XMdef_reset reset_b present vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weaker than a stack, no hurry

* output NOR gates, low while off is high
XMout_pa out_mid off vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ series pair, twice the 2.5u inverter
XMout_pb out set_b out_mid vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ series pair, twice the 2.5u inverter
XMout_na out set_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives a few gates and the route
XMout_nb out off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds out low without vddd
XMoutb_pa outb_mid off vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ series pair, twice the 2.5u inverter
XMoutb_pb out_b reset_b outb_mid vdda sg13_hv_pmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ series pair, twice the 2.5u inverter
XMoutb_na out_b reset_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives a few gates and the route
XMoutb_nb out_b off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds out_b low without vddd

* wire loads
Cw_in in vss 2f $ wire estimate
Cw_out out vss 5f $ wire estimate
Cw_out_b out_b vss 5f $ wire estimate
.ends ls_up

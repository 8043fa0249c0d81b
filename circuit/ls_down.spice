* ls_down
.subckt ls_down vdda vddd vss in out

* first inverter, thick-oxide gate on the vdda-level input
XMin_n mid in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ input at vdda, strong at any corner
XMin_p mid in vddd vddd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ hv PMOS is weak at 1.08 V

* output inverter into the core domain
XMout_n out mid vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ one standard-cell input
XMout_p out mid vddd vddd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ one standard-cell input

* wire loads
Cw_in in vss 3f $ wire estimate
Cw_out out vss 3f $ wire estimate
.ends ls_down

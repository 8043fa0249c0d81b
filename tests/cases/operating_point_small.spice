* logic cells of a small circuit
.subckt ls_up vdda vddd vss in out out_b
XMinv_n in_b in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMinv_p in_b in vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
XMout_n out in_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMout_p out in_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
.ends ls_up
.subckt ls_clock vdda vddd vss in out out_b
XMinv_n in_b in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMinv_p in_b in vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
XMout_n out in_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMout_p out in_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
.ends ls_clock
.subckt ls_down vdda vddd vss in out
XMin_n out in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMin_p out in vddd vddd sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends ls_down
.subckt phase_gen vdda vss clk_hv p1
XMa p1 clk_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMb p1 clk_hv vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
.ends phase_gen
.subckt comparator vdda vss inp inn strobe bit
XMin_p stage inp tail vss sg13_hv_nmos w=1u l=0.5u ng=1
XMin_n stage inn tail vss sg13_hv_nmos w=1u l=0.5u ng=1
XMtail tail strobe vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMbuf bit stage vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
.ends comparator
.subckt top vdda vddd vss clk run inp
Xls vdda vddd vss clk clk_hv clk_hv_b ls_clock
Xlr vdda vddd vss run run_hv run_hv_b ls_up
Xpg vdda vss clk_hv p1 phase_gen
Xcmp vdda vss inp inp p1 bit comparator
Xld vdda vddd vss bit bit_out ls_down
XC bit vss cap_cmim w=10u l=10u
.ends top
Xdut vdda vddd 0 clk run vcm top

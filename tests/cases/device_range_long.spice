* long channel
XML a vdda b vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMK a vdda b vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

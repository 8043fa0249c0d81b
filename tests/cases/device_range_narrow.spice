* fingers below the minimum width
XMW a b vdda vdda sg13_hv_pmos w=0.5u l=1u ng=2 as=0.1p ad=0.15p ps=1.4u pd=2.1u

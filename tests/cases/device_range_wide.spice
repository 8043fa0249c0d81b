* one finger above the maximum width
XMW a b vdda vdda sg13_hv_pmos w=16u l=4u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMV a b vdda vdda sg13_hv_pmos w=20u l=4u ng=2 as=3p ad=6p ps=23u pd=46u

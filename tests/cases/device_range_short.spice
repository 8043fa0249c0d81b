* NMOS at the PMOS minimum length
XMS a b vss vss sg13_hv_nmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMP a b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

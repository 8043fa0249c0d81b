* device without a width
XMA a b vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMG a b vss vss sg13_hv_nmos l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* in range
.subckt good vdda vss a b
XMN a b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ shortest NMOS, narrowest finger
XMP a b vdda vdda sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u ; shortest PMOS, widest finger
XMF a b vdda vdda sg13_hv_pmos w=16u l=4u ng=2
+ as=2.4p ad=4.8p ps=20.6u pd=41.2u
XMC a a a vss sg13_hv_nmos w=4u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMS a b vss vss sg13_hv_nmos W=450n L=4.5e-7
XR1 a b vss rppd w=1u l=50u b=0
XCS a b cap_cmim w=40u l=40u
.ends good

* bipolar front end
.subckt bjt_frontend vss e2 vx vbe

* build R1 and RX from one unit
* Every resistor is the same rppd unit (w=1u l=10u, about 2.65 kohm), placed in the order
* listed with two dummies at each end. R1 is 4 units in series. RX is 12 units in series and
* a parallel quad, 12.25 units, which puts VX = VBE at 140 C at tt.
XRD1 vss vss vss rppd w=1u l=10u b=0 ; dummy
XRD2 vss vss vss rppd w=1u l=10u b=0 ; dummy
XRX_1 vx rx_1 vss rppd w=1u l=10u b=0 ; RX unit
XRX_2 rx_1 rx_2 vss rppd w=1u l=10u b=0 ; RX unit
XR1_1 e2 r1_1 vss rppd w=1u l=10u b=0 ; R1 unit
XRX_3 rx_2 rx_3 vss rppd w=1u l=10u b=0 ; RX unit
XRX_4 rx_3 rx_4 vss rppd w=1u l=10u b=0 ; RX unit
XRX_5 rx_4 rx_5 vss rppd w=1u l=10u b=0 ; RX unit
XRX_6 rx_5 rx_6 vss rppd w=1u l=10u b=0 ; RX unit
XR1_2 r1_1 r1_2 vss rppd w=1u l=10u b=0 ; R1 unit
XRX_7 rx_6 rx_7 vss rppd w=1u l=10u b=0 ; RX unit
XRX_8 rx_7 rx_8 vss rppd w=1u l=10u b=0 ; RX unit
XRX_9 rx_8 rx_9 vss rppd w=1u l=10u b=0 ; RX unit
XRX_10 rx_9 rx_10 vss rppd w=1u l=10u b=0 ; RX unit
XR1_3 r1_2 r1_3 vss rppd w=1u l=10u b=0 ; R1 unit
XRX_11 rx_10 rx_11 vss rppd w=1u l=10u b=0 ; RX unit
XRX_12 rx_11 rx_12 vss rppd w=1u l=10u b=0 ; RX unit
XRX_13 rx_12 vss vss rppd w=1u l=10u b=0 ; RX unit, one of a parallel quad
XRX_14 rx_12 vss vss rppd w=1u l=10u b=0 ; RX unit, one of a parallel quad
XR1_4 r1_3 vss vss rppd w=1u l=10u b=0 ; R1 unit
XRX_15 rx_12 vss vss rppd w=1u l=10u b=0 ; RX unit, one of a parallel quad
XRX_16 rx_12 vss vss rppd w=1u l=10u b=0 ; RX unit, one of a parallel quad
XRD3 vss vss vss rppd w=1u l=10u b=0 ; dummy
XRD4 vss vss vss rppd w=1u l=10u b=0 ; dummy

* surround Q3 with dummies
* Q3 takes the middle four places of a 4 x 4 array, dummies the ring around them.
XQ3_1 vbe vbe vss vss npn13G2 Nx=1 ; Q3 unit, same as a Q1 unit
XQ3_2 vbe vbe vss vss npn13G2 Nx=1 ; Q3 unit, same as a Q1 unit
XQ3_3 vbe vbe vss vss npn13G2 Nx=1 ; Q3 unit, same as a Q1 unit
XQ3_4 vbe vbe vss vss npn13G2 Nx=1 ; Q3 unit, same as a Q1 unit
XQD1 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD2 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD3 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD4 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD5 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD6 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD7 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD8 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD9 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD10 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD11 vss vss vss vss npn13G2 Nx=1 ; dummy
XQD12 vss vss vss vss npn13G2 Nx=1 ; dummy
.ends bjt_frontend

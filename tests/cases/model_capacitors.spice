* capacitor ratio cases
.subckt equal_units a b
XCS1 a b cap_cmim w=10u l=10u
XCF1A a b cap_cmim w=10u l=10u
XCF1B a b cap_cmim w=10u l=10u
XCAZ a b cap_cmim w=10u l=10u
.ends equal_units

.subckt larger_sampling a b
XCS1 a b cap_cmim w=20u l=20u
XCF1 a b cap_cmim w=10u l=10u
.ends larger_sampling

.subckt no_feedback a b
XCS1 a b cap_cmim w=10u l=10u
.ends no_feedback

.subckt garbled_width a b
XCS1 a b cap_cmim w=ten l=10u
XCF1 a b cap_cmim w=10u l=10u
.ends garbled_width

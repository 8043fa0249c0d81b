* integrator loop stability
.option method=gear reltol=1e-4
* rshunt gives the plates that float in the gap a DC path; 10 Gohm is far above
* every impedance near the unity-gain frequencies
.option rshunt=1e10
.include circuit/integrator1.spice
.include circuit/integrator2.spice

Vdd vdda 0 {vdd}

* Each fixture holds one switch state with static vdda-level phases fed through
* 1 kohm. A Tian probe (Vi, Ii) between the ota output pin and the integrator
* output is the measurement fixture; one copy injects voltage, the other current.
* Ls and Ln are DC-only fixtures that give the charge-held summing node and ota
* input an operating point; at 10 Hz and above they are open.

* ibias stand-in: rppd from vdda, about 5 uA at tt, for the ptat_core mirror
* vx stand-in: 40 kohm to 0.4 V; vbe stand-in: 5.2 kohm to 0.7 V (diode at 5 uA)

* integrator1 with integrator2 and the feed-forward pair as its load
.subckt state1 vdda vss run=1 p1=0 p2=0 bit=0 vac=0 iac=0
Vcms vcms vss {vdd/2}
Rcm vcms vcm 1k
XCcm vcm vss cap_cmim w=81u l=81u
XRb1 vdda ib1 vss rppd w=0.5u l=90u b=9
XRb2 vdda ib2 vss rppd w=0.5u l=90u b=9
Vvx svx vss 0.4
Rvx svx vx 40k
Vvbe svbe vss 0.7
Rvbe svbe vbe 5.2k
Vp1 sp1 vss {p1*vdd}
Vp1b sp1b vss {(1-p1)*vdd}
Vp2 sp2 vss {p2*vdd}
Vp2b sp2b vss {(1-p2)*vdd}
Vrun srun vss {run*vdd}
Vrunb srunb vss {(1-run)*vdd}
Vbit sbit vss {bit*vdd}
Vbitb sbitb vss {(1-bit)*vdd}
R1 sp1 p1 1k
R2 sp1b p1_b 1k
R3 sp2 p2 1k
R4 sp2b p2_b 1k
R5 srun run 1k
R6 srunb run_b 1k
R7 sbit bit 1k
R8 sbitb bit_b 1k
* run sequence held static: store and reset follow run_b, join follows run
Xi1 vdda vss vcm vx vbe p1 p1_b p1 p1_b p2 p2_b p2 p2_b bit bit_b run_b run run_b run run run_b ib1 v1 drive sum1 inn1 vcmh1 integrator1_core
Vi drive v1 dc 0 ac {vac}
Ii vss drive dc 0 ac {iac}
Ls1 sum1 vcm 1e12
Ln1 inn1 v1 1e12
Lh1 vcmh1 vcm 1e12
Xi2 vdda vss vcm v1 p1 p1_b p1 p1_b p2 p2_b p2 p2_b run_b run run_b run run run_b ib2 v2 v2 sum2 inn2 integrator2_core
Ls2 sum2 vcm 1e12
Ln2 inn2 v2 1e12
* comparator input stand-ins
Cff v1 vss 30f
Cin v2 vss 30f
.ends state1

* integrator2 with the comparator input as its load
* input stand-in: integrator1 output as vcm through 1 kohm
.subckt state2 vdda vss run=1 p1=0 p2=0 vac=0 iac=0
Vcms vcms vss {vdd/2}
Rcm vcms vcm 1k
XCcm vcm vss cap_cmim w=81u l=81u
Rin vcms v1 1k
XRb2 vdda ib2 vss rppd w=0.5u l=90u b=9
Vp1 sp1 vss {p1*vdd}
Vp1b sp1b vss {(1-p1)*vdd}
Vp2 sp2 vss {p2*vdd}
Vp2b sp2b vss {(1-p2)*vdd}
Vrun srun vss {run*vdd}
Vrunb srunb vss {(1-run)*vdd}
R1 sp1 p1 1k
R2 sp1b p1_b 1k
R3 sp2 p2 1k
R4 sp2b p2_b 1k
R5 srun run 1k
R6 srunb run_b 1k
Xi2 vdda vss vcm v1 p1 p1_b p1 p1_b p2 p2_b p2 p2_b run_b run run_b run run run_b ib2 v2 drive sum2 inn2 integrator2_core
Vi drive v2 dc 0 ac {vac}
Ii vss drive dc 0 ac {iac}
Ls2 sum2 vcm 1e12
Ln2 inn2 v2 1e12
* comparator input stand-in
Cin v2 vss 30f
.ends state2

* ota alone in unity gain for its own gain
.subckt bare vdda vss vac=0 iac=0
Vcms vcm vss {vdd/2}
XRb vdda ib vss rppd w=0.5u l=90u b=9
Xota vdda vss vcm out drive ib ota
Vi drive out dc 0 ac {vac}
Ii vss drive dc 0 ac {iac}
XCl out vss cap_cmim w=25.75u l=25.75u
.ends bare

* integrator1 states
Xv1int0 vdda 0 state1 p2=1 vac=1
Xi1int0 vdda 0 state1 p2=1 iac=1
Xv1int1 vdda 0 state1 p2=1 bit=1 vac=1
Xi1int1 vdda 0 state1 p2=1 bit=1 iac=1
Xv1hold vdda 0 state1 p1=1 vac=1
Xi1hold vdda 0 state1 p1=1 iac=1
Xv1gap vdda 0 state1 vac=1
Xi1gap vdda 0 state1 iac=1
Xv1store vdda 0 state1 run=0 p1=1 vac=1
Xi1store vdda 0 state1 run=0 p1=1 iac=1
Xv1reset vdda 0 state1 run=0 p2=1 vac=1
Xi1reset vdda 0 state1 run=0 p2=1 iac=1

* integrator2 states
Xv2int vdda 0 state2 p2=1 vac=1
Xi2int vdda 0 state2 p2=1 iac=1
Xv2hold vdda 0 state2 p1=1 vac=1
Xi2hold vdda 0 state2 p1=1 iac=1
Xv2gap vdda 0 state2 vac=1
Xi2gap vdda 0 state2 iac=1
Xv2store vdda 0 state2 run=0 p1=1 vac=1
Xi2store vdda 0 state2 run=0 p1=1 iac=1
Xv2reset vdda 0 state2 run=0 p2=1 vac=1
Xi2reset vdda 0 state2 run=0 p2=1 iac=1

Xvbare vdda 0 bare vac=1
Xibare vdda 0 bare iac=1

.control
echo "operating point"
op
echo "ac sweep, 10 Hz to 1 GHz"
ac dec 40 10 1g

* evaluate integrator1 states with the Tian formula
* A measurement that fails leaves pm at -180 and fails the row.
let worst = 360
foreach st int0 int1 hold gap store reset
  let vx1 = v(xv1{$st}.drive)
  let ix1 = i(v.xv1{$st}.vi)
  let vx2 = v(xi1{$st}.drive)
  let ix2 = i(v.xi1{$st}.vi)
  let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
  let mag = db(loop)
  let pha = 180/pi*cph(loop)
  let ugf = 0
  let phu = -360
  let glow = 0
  meas ac ugf when mag=0
  meas ac phu find pha when mag=0
  meas ac glow find mag at=10
  let pm = 180+phu
  let ugfm = ugf/1e6
  echo "integrator1 $st: loop gain at 10 Hz $&glow dB"
  echo "pm1_{$st}_deg = $&pm"
  echo "ugf1_{$st}_mhz = $&ugfm"
  if pm < worst
    let worst = pm
  end
end
let phase_margin1_deg = worst
print phase_margin1_deg

* evaluate integrator2 states
let worst = 360
foreach st int hold gap store reset
  let vx1 = v(xv2{$st}.drive)
  let ix1 = i(v.xv2{$st}.vi)
  let vx2 = v(xi2{$st}.drive)
  let ix2 = i(v.xi2{$st}.vi)
  let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
  let mag = db(loop)
  let pha = 180/pi*cph(loop)
  let ugf = 0
  let phu = -360
  let glow = 0
  meas ac ugf when mag=0
  meas ac phu find pha when mag=0
  meas ac glow find mag at=10
  let pm = 180+phu
  let ugfm = ugf/1e6
  echo "integrator2 $st: loop gain at 10 Hz $&glow dB"
  echo "pm2_{$st}_deg = $&pm"
  echo "ugf2_{$st}_mhz = $&ugfm"
  if pm < worst
    let worst = pm
  end
end
let phase_margin2_deg = worst
print phase_margin2_deg

* read the ota gain from its unity-gain loop
let vx1 = v(xvbare.drive)
let ix1 = i(v.xvbare.vi)
let vx2 = v(xibare.drive)
let ix2 = i(v.xibare.vi)
let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let mag = db(loop)
meas ac dc_gain_db find mag at=10
meas ac ota_ugf_hz when mag=0
let ota_ugf_mhz = ota_ugf_hz/1e6
print ota_ugf_mhz
.endc
.end

ptat core start-up from a vdda ramp
.option method=gear reltol=1e-4

* ramp vdda with enable low, then enable at 30 us
Vdda vdda 0 pwl(0 0 20u {vdd})
Venable enable_source 0 pwl(0 0 30u 0 30.002u {vdd})
Renable enable_source enable 1k
Venable_b enable_b_source 0 pwl(0 0 20u {vdd} 30u {vdd} 30.002u 0)
Renable_b enable_b_source enable_b 1k

* place the core and front end
Xcore vdda 0 enable enable_b e2 vx vbe ibias_ota1 ibias_ota2 ready ptat_core
Xfrontend 0 e2 vx vbe bjt_frontend

* load vx and vbe like the sampling capacitor and its switches
XCvx vx 0 cap_cmim w=28.3u l=28.3u ; 1.2 pF
XCvbe vbe 0 cap_cmim w=28.3u l=28.3u ; 1.2 pF
Cw_vx vx 0 10f ; wire estimate to integrator1
Cw_vbe vbe 0 10f ; wire estimate to integrator1

* load the bias outputs like the ota inputs
XMota1 ibias_ota1 ibias_ota1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; ota bias diode
XMota2 ibias_ota2 ibias_ota2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; ota bias diode
Cw_ibias_ota1 ibias_ota1 0 20f ; wire estimate to the ota
Cw_ibias_ota2 ibias_ota2 0 20f ; wire estimate to the ota

* load ready like the ls_down input
XMready_p ready_in ready vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; level shifter input
XMready_n ready_in ready 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; level shifter input
Cw_ready ready 0 10f ; wire estimate to ls_down

* ramp a second core over 100 us with enable high throughout, as the level shifter drives it
* from a rising vdda while vddd is up
Vdda_ramp vdda_ramp 0 pwl(0 0 100u {vdd})
Renable_ramp vdda_ramp enable_ramp 1k
Renable_b_ramp enable_b_ramp 0 1k
Xcore_ramp vdda_ramp 0 enable_ramp enable_b_ramp e2_ramp vx_ramp vbe_ramp ibias_ota1_ramp ibias_ota2_ramp ready_ramp ptat_core
Xfrontend_ramp 0 e2_ramp vx_ramp vbe_ramp bjt_frontend
XCvx_ramp vx_ramp 0 cap_cmim w=28.3u l=28.3u ; 1.2 pF
XCvbe_ramp vbe_ramp 0 cap_cmim w=28.3u l=28.3u ; 1.2 pF
XMota1_ramp ibias_ota1_ramp ibias_ota1_ramp 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; ota bias diode
XMota2_ramp ibias_ota2_ramp ibias_ota2_ramp 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; ota bias diode
Cw_ready_ramp ready_ramp 0 10f ; wire estimate to ls_down

* read ready_ramp through the input stage of ls_down at vddd, as the logic sees it
Vddd vddd 0 {vddd}
XMseen_n ready_seen_b ready_ramp 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; ls_down input
XMseen_p ready_seen_b ready_ramp vddd vddd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; ls_down input

.save v(vdda) v(enable) v(ready) v(vx) v(vbe) v(xcore.c1) v(xcore.c2)
.save v(vddd) v(vdda_ramp) v(vx_ramp) v(ready_ramp) v(ready_seen_b) v(xcore_ramp.c1) v(xcore_ramp.c2) v(vbe_ramp)

.control
* cap the step at 20 ns, which resolves the start-up from enable well inside its 5 us limit
tran 5n 130u 0 20n

* keep the waveforms for the datasheet plots
wrdata startup.dat v(enable) v(vx) v(vbe) v(ready)

* find the enable crossing
let last = length(time) - 1
let supply = v(vdda)[last]
let half = supply / 2
let enable_time = vecmin(time + (v(enable) lt half))

* find when vx last left 1 % of its final value
let vx_final = v(vx)[last]
let outside = abs(v(vx) - vx_final) gt (0.01 * vx_final)
let settle_time = vecmax(time * outside)

* find ready rising
let ready_time = vecmin(time + (v(ready) lt half))

* take the highest collector of Q1, Q2 and Q3 (vbe), on both cores
let collector_max_v = vecmax(v(xcore.c1))
if vecmax(v(xcore.c2)) gt collector_max_v
  let collector_max_v = vecmax(v(xcore.c2))
end
if vecmax(v(vbe)) gt collector_max_v
  let collector_max_v = vecmax(v(vbe))
end
if vecmax(v(xcore_ramp.c1)) gt collector_max_v
  let collector_max_v = vecmax(v(xcore_ramp.c1))
end
if vecmax(v(xcore_ramp.c2)) gt collector_max_v
  let collector_max_v = vecmax(v(xcore_ramp.c2))
end
if vecmax(v(vbe_ramp)) gt collector_max_v
  let collector_max_v = vecmax(v(vbe_ramp))
end

* find the ramp's vdda where vx_ramp last left 1 % of its final value
* vdda_ramp never falls, so the highest vdda outside the band is where it settled.
let vx_ramp_final = v(vx_ramp)[last]
let outside_ramp = abs(v(vx_ramp) - vx_ramp_final) gt (0.01 * vx_ramp_final)
let settle_vdda_v = vecmax(v(vdda_ramp) * outside_ramp)

* find the ramp's vdda where the ls_down stage first reads ready
let seen = v(ready_seen_b) lt (v(vddd)[last] / 2)
let ready_vdda_v = vecmin(v(vdda_ramp) + 100 * (1 - seen))
let ready_rise_time = vecmin(time + 100 * (1 - seen))

* flag ready read low again at any point after its first rise
let ready_fell = vecmax((time gt ready_rise_time) * (1 - seen))

* report
echo "enable crossed at $&enable_time s, vx final $&vx_final V"
if enable_time gt 1
  echo "error: enable never rose"
else
  if vx_final lt 0.2
    echo "error: vx did not come up"
  else
    let settle_us = (settle_time - enable_time) * 1e6
    let vx_v = vx_final
    let vbe_v = v(vbe)[last]
    print settle_us
    print vx_v
    print vbe_v
  end
  if ready_time gt 1
    echo "error: ready never rose"
  else
    let ready_us = (ready_time - enable_time) * 1e6
    print ready_us
  end
  print collector_max_v
end
if vx_ramp_final lt 0.2
  echo "error: vx_ramp did not come up"
else
  if ready_vdda_v gt 100
    echo "error: ready never rose on the vdda ramp"
  else
    let ready_margin_v = ready_vdda_v - settle_vdda_v
    print settle_vdda_v
    print ready_vdda_v
    print ready_margin_v
    print ready_fell
  end
end
.endc
.end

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

.save v(vdda) v(enable) v(ready) v(vx) v(vbe) v(xcore.c1) v(xcore.c2)

.control
tran 5n 60u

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

* take the highest collector of Q1, Q2 and Q3 (vbe)
let collector_max_v = vecmax(v(xcore.c1))
if vecmax(v(xcore.c2)) gt collector_max_v
  let collector_max_v = vecmax(v(xcore.c2))
end
if vecmax(v(vbe)) gt collector_max_v
  let collector_max_v = vecmax(v(vbe))
end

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
.endc
.end

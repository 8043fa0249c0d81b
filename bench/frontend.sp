front end crossing over temperature
.option method=gear reltol=1e-4

* supply and enable at the corner voltage
Vdda vdda 0 {vdd}
Venable enable_source 0 {vdd}
Renable enable_source enable 1k
Venable_b enable_b_source 0 0
Renable_b enable_b_source enable_b 1k

* place the core and front end
Xcore vdda 0 enable enable_b e2 vx vbe ibias_ota1 ibias_ota2 ready ptat_core
Xfrontend 0 e2 vx vbe bjt_frontend

* load vx and vbe like the sampling capacitor of integrator1
XCvx vx 0 cap_cmim w=28.3u l=28.3u ; 1.2 pF
XCvbe vbe 0 cap_cmim w=28.3u l=28.3u ; 1.2 pF

* load the bias outputs like the ota inputs
XMota1 ibias_ota1 ibias_ota1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ota bias diode
XMota2 ibias_ota2 ibias_ota2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ota bias diode

* load ready like the ls_down input
XMready_p ready_in ready vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; level shifter input
XMready_n ready_in ready 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; level shifter input

.control
* sweep temperature past the hot end
* The sweep runs on to 160 C so that a crossing above 140 C is measured and judged by
* the limits rather than reported as missing.
dc temp -20 160 1

* keep the sweep for the datasheet plots
wrdata frontend.dat v(vx) v(vbe)
let sweep = {"temp-sweep"}
let difference = v(vx) - v(vbe)
let points = length(sweep)

* find the first sign change of vx - vbe
let crossing = 0
let found = 0
let index = 1
while index lt points
  if found eq 0
    if (difference[index - 1] le 0) and (difference[index] gt 0)
      let fraction = -difference[index - 1] / (difference[index] - difference[index - 1])
      let crossing = sweep[index - 1] + fraction * (sweep[index] - sweep[index - 1])
      let found = 1
    end
  end
  let index = index + 1
end

* read 27 C from the sweep
let index27 = 27 - sweep[0]
let vx_27_v = v(vx)[index27]
let vbe_27_v = v(vbe)[index27]

* report
let first = sweep[0]
let last = sweep[points - 1]
echo "swept $&points points from $&first to $&last C"
if found eq 0
  echo "error: vx does not cross vbe between -20 and 160 C"
else
  let crossing_c = crossing
  print crossing_c
end
print vx_27_v
print vbe_27_v
let index_hot = 140 - sweep[0]
let vx_hot = v(vx)[index_hot]
let vbe_hot = v(vbe)[index_hot]
echo "at 140 C vx $&vx_hot V, vbe $&vbe_hot V"
.endc
.end

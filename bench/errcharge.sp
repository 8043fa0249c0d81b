* integrator1 error charge
* noopiter skips the direct Newton pass from zero, which fails here because the kit's PSP103
* has no voltage limiting; gmin stepping finds the same point with or without it
.option method=gear reltol=1e-4 noopiter
.include circuit/integrator1.spice
.include circuit/integrator2.spice

* vdda through the resistance of the chip's analog grid
Vdd vdda_pin 0 {vdd}
Rdd vdda_pin vdda 3

* mid-rail bias through 1 kohm, decoupled as in the IP
Vcms vcms 0 {vdd/2}
Rcm vcms vcm 1k
XCcm vcm 0 cap_cmim w=81u l=81u

* ibias stand-in for the ptat_core mirror: rppd from vdda, about 5 uA at tt
XRb1 vdda ib1 0 rppd w=0.5u l=90u b=9
XRb2 vdda ib2 0 rppd w=0.5u l=90u b=9

* ground both inputs through 1 kohm
Rvx vx 0 1k
Rvbe vbe 0 1k

* clock and run at vdda level through 1 kohm; clk rises first at 1 us, run with it at 3 us
Vclk sclk 0 PULSE(0 {vdd} 1000n 2n 2n 498n 1000n)
Vrun srun 0 PULSE(0 {vdd} 3000n 2n 2n 1 2)
Rclk sclk clk_hv 1k
Rrun srun run 1k

* hold the bit through 1 kohm, chosen by alterparam for each run
.param bitset=0
Vbit sbit 0 {bitset*vdd}
Vbitb sbitb 0 {(1-bitset)*vdd}
Rbit sbit bit 1k
Rbitb sbitb bit_b 1k

* phases
Xphase vdda 0 clk_hv run p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe store store_b reset reset_b join join_b phase_gen

* integrator1 loaded by integrator2
Xint1 vdda 0 vcm vx vbe p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b bit bit_b store store_b reset reset_b join join_b ib1 v1 integrator1
Xint2 vdda 0 vcm v1 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b store store_b reset reset_b join join_b ib2 v2 integrator2

* comparator input stand-ins: feed-forward pair on v1, main pair on v2, strobe gates
Cff v1 0 30f
Cin v2 0 30f
Cstrobe strobe 0 10f

* run sequence wire estimates
Cw_store store 0 20f
Cw_store_b store_b 0 20f
Cw_reset reset 0 20f
Cw_reset_b reset_b 0 20f
Cw_join join 0 20f
Cw_join_b join_b 0 20f

* phase wire estimates, about 200 um along both integrators
Cw_p1 p1 0 20f
Cw_p1_b p1_b 0 20f
Cw_p1e p1e 0 20f
Cw_p1e_b p1e_b 0 20f
Cw_p2 p2 0 20f
Cw_p2_b p2_b 0 20f
Cw_p2e p2e 0 20f
Cw_p2e_b p2e_b 0 20f

* step capped at 20 ns, as in the conversion, instead of the 1 ns print step; the error
* charge at tt moved by 0.0012 fC (0.0313 to 0.0301 fC)
.control
save v(v1) v(v2) v(p1e) v(p2e)

* Count the 20 integrations between the ends of the sample phase of cycle 1
* and cycle 21; the first 3 us are offset storage with run low.
foreach b 0 1
  alterparam bitset = $b
  reset
  echo "bit $b: transient to 23.6 us"
  tran 1n 23.6u 0 20n
  let start = 0
  let stop = 0
  meas tran start find v(v1) at=3495n
  meas tran stop find v(v1) at=23495n
  meas tran p2e_end when v(p2e)=1.5 fall=4
  meas tran p1e_begin when v(p1e)=1.5 rise=4
  let q = 2e-12*(stop-start)/20*1e15
  let gap = (p1e_begin-p2e_end)*1e9
  echo "bit $b: v1 from $&start to $&stop V, p2e to p1e gap $&gap ns"
  set charge$b = "$&q"
end

* report the larger magnitude with its sign
let q0 = $charge0
let q1 = $charge1
let error_charge_bit0_fc = q0
let error_charge_bit1_fc = q1
let error_charge_fc = q0
if abs(q1) > abs(q0)
  let error_charge_fc = q1
end
print error_charge_bit0_fc error_charge_bit1_fc error_charge_fc
.endc
.end

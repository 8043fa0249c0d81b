* strobe timing
.option method=gear reltol=1e-4 noopiter

* supplies, vdda through the resistance of the chip's analog grid
Vdda vdda_pin 0 {vdd}
Rdda vdda_pin vdda 3
Vddd vddd 0 {vddd}

* clock and run at 1.2 V through 1 kohm, run a few ns after the third rising edge
Vclk clk_src 0 PULSE(0 {vddd} 100n 1n 1n 499n 1000n)
Rclk clk_src clk 1k
Vrun run_src 0 PWL(0 0 2103n 0 2104n {vddd})
Rrun run_src run 1k

* level shifters and phase generator
Xls_clk vdda vddd 0 clk clk_hv clk_hv_b ls_clock
Xls_run vdda vddd 0 run run_hv run_hv_b ls_up
Xgen vdda 0 clk_hv run_hv p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe store store_b reset reset_b join join_b phase_gen

* switch gate loads, about 100 fF a phase
XLp1 0 p1 0 0 sg13_hv_nmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp1e 0 p1e 0 0 sg13_hv_nmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp2 0 p2 0 0 sg13_hv_nmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp2e 0 p2e 0 0 sg13_hv_nmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp1_b vdda p1_b vdda vdda sg13_hv_pmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp1e_b vdda p1e_b vdda vdda sg13_hv_pmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp2_b vdda p2_b vdda vdda sg13_hv_pmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u
XLp2e_b vdda p2e_b vdda vdda sg13_hv_pmos w=13u l=2u ng=2 as=1.95p ad=1.95p ps=15.2u pd=15.2u

* run sequence loads, both integrators and the route, about 30 fF each
XLstore 0 store 0 0 sg13_hv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLstore_b vdda store_b vdda vdda sg13_hv_pmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLreset 0 reset 0 0 sg13_hv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLreset_b vdda reset_b vdda vdda sg13_hv_pmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLjoin 0 join 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XLjoin_b vdda join_b vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* strobe load until the comparator is placed here, about 50 fF
XLstrobe_n 0 strobe 0 0 sg13_hv_nmos w=6.5u l=2u ng=1 as=1.95p ad=1.95p ps=13.6u pd=13.6u

* step capped at 20 ns, as in the conversion, instead of the 0.1 ns print step; strobe_delay
* at tt read 2.973 ns either way
.control
save v(vdda) v(clk_hv) v(run_hv) v(p1) v(p1e) v(p2) v(p2e) v(strobe) v(store) v(reset) v(join) v(xgen.run_held) i(Vdda)
tran 0.1n 7000n 0 20n

* find the mid-rail threshold
meas tran supply find v(vdda) at=10n > /dev/null
let half = supply/2

* latch state and supply current from the operating point, before the first clock
meas tran run_held_v find v(xgen.run_held) at=50n > /dev/null
meas tran idle_avg avg i(Vdda) from=10n to=90n > /dev/null
let idle_current_ua = -idle_avg*1e6
echo "progress: transient done, checking edges"

* count strobe pulses while run is low and over the whole run
let high = v(strobe) gt half
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let tstep = time[1,n-1]
let rises = step gt 0.5
let strobes_while_run_low = mean(rises*(tstep lt 2400n))*length(rises)
let strobe_count = mean(rises)*length(rises)

* strobe after p2e at each rising edge with run held high, p1e after the strobe, and the
* strobe fall after p1e
* Each time is cleared first, so a crossing that is missing fails the row instead of
* reusing the value of the cycle before.
let strobe_delay_ns = 1e3
let strobe_fall_after_p1e_ns = 1e3
let p1e_after_strobe_ns = 1e3
let p2_delay_ns = 1e3
let k = 3
while k < 7
  let edge = 100n + k*1u - 20n
  let t_p2e = 1
  let t_p2 = 0
  let t_rise = 0
  let t_p1e_rise = 0
  let t_p1e_fall = 1
  let t_fall = 0
  meas tran t_p2e when v(p2e)=$&half fall=1 td=$&edge > /dev/null
  meas tran t_p2 when v(p2)=$&half fall=1 td=$&edge > /dev/null
  meas tran t_rise when v(strobe)=$&half rise=1 td=$&edge > /dev/null
  meas tran t_p1e_rise when v(p1e)=$&half rise=1 td=$&edge > /dev/null
  meas tran t_p1e_fall when v(p1e)=$&half fall=1 td=$&edge > /dev/null
  meas tran t_fall when v(strobe)=$&half fall=1 td=$&edge > /dev/null
  if t_rise - t_p2e < strobe_delay_ns*1e-9
    let strobe_delay_ns = (t_rise - t_p2e)*1e9
  end
  if t_p2 - t_p2e < p2_delay_ns*1e-9
    let p2_delay_ns = (t_p2 - t_p2e)*1e9
  end
  if t_fall - t_p1e_fall < strobe_fall_after_p1e_ns*1e-9
    let strobe_fall_after_p1e_ns = (t_fall - t_p1e_fall)*1e9
  end
  if t_p1e_rise - t_rise < p1e_after_strobe_ns*1e-9
    let p1e_after_strobe_ns = (t_p1e_rise - t_rise)*1e9
  end
  let k = k + 1
end

* non-overlap at every edge
let gap_ns = 1e3
let k = 0
while k < 6
  let edge = 100n + k*1u - 20n
  meas tran t_p2 when v(p2)=$&half fall=1 td=$&edge > /dev/null
  meas tran t_p1 when v(p1)=$&half rise=1 td=$&edge > /dev/null
  if t_p1 - t_p2 < gap_ns*1e-9
    let gap_ns = (t_p1 - t_p2)*1e9
  end
  let edge = 600n + k*1u - 20n
  meas tran t_p1 when v(p1)=$&half fall=1 td=$&edge > /dev/null
  meas tran t_p2 when v(p2)=$&half rise=1 td=$&edge > /dev/null
  if t_p2 - t_p1 < gap_ns*1e-9
    let gap_ns = (t_p2 - t_p1)*1e9
  end
  let k = k + 1
end

* average vdda current of both level shifters and the phase generator
meas tran supply_avg avg i(Vdda) from=1100n to=6100n > /dev/null
let supply_current_ua = -supply_avg*1e6

* run sequence after run rises: store falls, then reset falls, then join rises
meas tran t_store when v(store)=$&half fall=1 td=2000n > /dev/null
meas tran t_reset when v(reset)=$&half fall=1 td=2000n > /dev/null
meas tran t_join when v(join)=$&half rise=1 td=2000n > /dev/null
let reset_after_store_ns = (t_reset - t_store)*1e9
let join_after_reset_ns = (t_join - t_reset)*1e9

print run_held_v idle_current_ua reset_after_store_ns join_after_reset_ns
print strobe_delay_ns gap_ns strobes_while_run_low strobe_count p2_delay_ns strobe_fall_after_p1e_ns p1e_after_strobe_ns supply_current_ua
.endc
.end

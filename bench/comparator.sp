* comparator decisions
.option method=gear reltol=1e-4

* supplies and common mode, vcm through 1 kohm onto 10 pF
Vdda vdda 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src inn 1k
XCcm inn 0 cap_cmim w=82u l=82u

* input steps, one level a strobe, changed 50 ns before each strobe with 2 ns ramps
.param step_ramp=50
.param trip_main=0 trip_ff=0
.func offset_inp(j) = (j < 10) ? ((floor(j/2)*2 == j) ? 1m : -1m) :
+ (j < 14) ? (trip_main + ((floor(j/2)*2 == j) ? 1m : -1m)) :
+ (j < 18) ? 0 :
+ (j < 62) ? 30m :
+ (j < 113) ? 200m : (-10m + 0.5m*(j - 113))
.func offset_ff(j) = (j < 14) ? 0 :
+ (j < 18) ? (trip_ff + ((floor(j/2)*2 == j) ? 1m : -1m)) :
+ (j < 20) ? 0 :
+ (j < 62) ? (-10m - 0.5m*(j - 20)) :
+ (j < 113) ? (-80m - 4m*(j - 62)) : 0
.func index(t) = floor((t - 50n)/100n)
.func ramp(t) = min(1, max(0, ((t - 50n)/100n - index(t))*step_ramp))
Binp inp_src 0 V = {vdd/2} + offset_inp(index(time) - 1) + (offset_inp(index(time)) - offset_inp(index(time) - 1))*ramp(time)
Bff ff_src 0 V = {vdd/2} + offset_ff(index(time) - 1) + (offset_ff(index(time)) - offset_ff(index(time) - 1))*ramp(time)
Rinp inp_src inp 10k
Rff ff_src inp_ff 10k

* integrator outputs seen by the inputs during the strobe, feedback and load capacitors
XCinp inp 0 cap_cmim w=26u l=26u
XCff inp_ff 0 cap_cmim w=26u l=26u

* strobe at 10 MHz, 10 ns pulses, and run from the first microsecond, both through 1 kohm
Vstrobe strobe_src 0 PULSE(0 {vdd} 99.5n 1n 1n 9n 100n)
Rstrobe strobe_src strobe 1k
Vrun run_src 0 PWL(0 0 1000n 0 1001n {vdd})
Rrun run_src run 1k

Xcmp vdda 0 inp inn inp_ff strobe run bit bit_b comparator

* bit load, the bit-steered switch gates of integrator1 and ls_down
XLbit 0 bit 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XLbit_b 0 bit_b 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.control
save v(vdda) v(strobe) v(run) v(bit) v(bit_b) v(inp) v(inp_ff) v(inn) i(Vdda)
tran 0.05n 15500n
meas tran supply find v(vdda) at=10n > /dev/null
let half = supply/2
echo "progress: transient done, reading decisions"

* bit held at 0 while run is low, strobes still running
meas tran bit_max_run_low max v(bit) from=50n to=990n > /dev/null
let bit_while_run_low_v = bit_max_run_low

* feed-forward input that balances +30 mV and +200 mV on inp
let j = 20
let last_one = -1
while j < 62
  let t_read = 160n + 100n*j
  meas tran level find v(bit) at=$&t_read > /dev/null
  if level gt half
    let last_one = j
  end
  let j = j + 1
end
let balance_small_mv = -10 - 0.5*(last_one - 20) - 0.25
let j = 62
let last_one = -1
while j < 113
  let t_read = 160n + 100n*j
  meas tran level find v(bit) at=$&t_read > /dev/null
  if level gt half
    let last_one = j
  end
  let j = j + 1
end
let balance_large_mv = -80 - 4*(last_one - 62) - 2

* trip point of the main pair alone
let j = 113
let first_one = -1
while j < 154
  let t_read = 160n + 100n*j
  meas tran level find v(bit) at=$&t_read > /dev/null
  if (level gt half) & (first_one lt 0)
    let first_one = j
  end
  let j = j + 1
end
let offset_mv = -10 + 0.5*(first_one - 113) - 0.25
let k_small = (30 - offset_mv)/abs(balance_small_mv)
let k_large = (200 - offset_mv)/abs(balance_large_mv)

* decisions at +-1 mV from vcm on either pair, and the time from strobe to the latch
let wrong_decisions = 0
let decision_time_ns = 0
let j = 10
while j < 18
  let t_strobe = 100n + 100n*j
  let t_read = t_strobe + 60n
  meas tran level find v(bit) at=$&t_read > /dev/null
  let want = (floor(j/2)*2 eq j)
  if (level gt half) ne want
    let wrong_decisions = wrong_decisions + 1
  end
  let t_from = t_strobe - 5n
  meas tran t_rise when v(strobe)=$&half rise=1 td=$&t_from > /dev/null
  if want
    meas tran t_out when v(bit)=$&half rise=1 td=$&t_from > /dev/null
  else
    meas tran t_out when v(bit)=$&half fall=1 td=$&t_from > /dev/null
  end
  if ((t_out - t_rise)*1e9 gt decision_time_ns) & ((t_out - t_rise) lt 50n)
    let decision_time_ns = (t_out - t_rise)*1e9
  end
  let j = j + 1
end

* kickback on inp and inn at a strobe
meas tran inp_before find v(inp) at=1099n > /dev/null
meas tran inp_low min v(inp) from=1099n to=1130n > /dev/null
meas tran inp_high max v(inp) from=1099n to=1130n > /dev/null
let kickback_inp_mv = max(abs(inp_low - inp_before), abs(inp_high - inp_before))*1e3
meas tran inn_before find v(inn) at=1099n > /dev/null
meas tran inn_low min v(inn) from=1099n to=1130n > /dev/null
meas tran inn_high max v(inn) from=1099n to=1130n > /dev/null
let kickback_inn_mv = max(abs(inn_low - inn_before), abs(inn_high - inn_before))*1e3

* vdda charge a decision, as current at 1 MHz
meas tran charge integ i(Vdda) from=1050n to=2850n > /dev/null
let current_1mhz_ua = -charge/18*1e6*1e6

print bit_while_run_low_v wrong_decisions decision_time_ns offset_mv balance_small_mv k_small balance_large_mv k_large kickback_inp_mv kickback_inn_mv current_1mhz_ua

* rerun the decisions around the trip point of each pair
let trip_main_v = offset_mv*1e-3
let trip_ff_v = offset_mv*1e-3/k_small
alterparam trip_main = $&trip_main_v
alterparam trip_ff = $&trip_ff_v
reset
echo "progress: second run around the trip point"
tran 0.05n 1900n
meas tran supply find v(vdda) at=10n > /dev/null
let half = supply/2

* decisions at +-1 mV from the trip point
let wrong_at_trip = 0
let decision_time_trip_ns = 0
let j = 10
while j < 18
  let t_strobe = 100n + 100n*j
  let t_read = t_strobe + 60n
  meas tran level find v(bit) at=$&t_read > /dev/null
  let want = (floor(j/2)*2 eq j)
  if (level gt half) ne want
    let wrong_at_trip = wrong_at_trip + 1
  end
  let t_from = t_strobe - 5n
  meas tran t_rise when v(strobe)=$&half rise=1 td=$&t_from > /dev/null
  if want
    meas tran t_out when v(bit)=$&half rise=1 td=$&t_from > /dev/null
  else
    meas tran t_out when v(bit)=$&half fall=1 td=$&t_from > /dev/null
  end
  if ((t_out - t_rise)*1e9 gt decision_time_trip_ns) & ((t_out - t_rise) lt 50n)
    let decision_time_trip_ns = (t_out - t_rise)*1e9
  end
  let j = j + 1
end

print wrong_at_trip decision_time_trip_ns
.endc
.end

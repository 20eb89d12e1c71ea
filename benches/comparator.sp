ISORA trim comparator
.param vout_level=1.2 phase=1 vtrip=0 overdrive=2m
.csparam vout_level={vout_level}
.options method=gear reltol=1e-4

* SUPPLIES
VSUP vsup 0 {vdd}
RRAIL vsup vin 0.5
VOUTSRC vout_src 0 {vout_level}
ROUTSRC vout_src vout 1
VSENSEVIN vin vin_cmp 0
VSENSEVOUT vout vout_cmp 0

* BIAS
xbias vin 0 pbias ncas vb1 bias

* REFERENCE
VREFSRC vref_src 0 0.50
RREF vref_src minus 10k

* TAP
* The fixed tap of the 100 kOhm string at ratio 2.4 looks like 24.3 kOhm.
* The second pass steps about this run's own trip point, so mismatch can't eat the overdrive.
VTAP tap_src 0 PWL(0 0.48 20u 0.48 220u 0.52 240u 0.52 440u 0.48 460u 0.48)
VSTEP step_src 0 PWL(0 {0.5+vtrip-overdrive} 10u {0.5+vtrip-overdrive} 10.01u {0.5+vtrip+overdrive}
+ 20u {0.5+vtrip+overdrive} 20.01u {0.5+vtrip-overdrive})
RTAP tap plus 24.3k
.if (phase == 1)
ETAP tap 0 tap_src 0 1
.else
ETAP tap 0 step_src 0 1
.endif

* ENABLE
VEN enable_src 0 PWL(0 0 2u 0 2.001u {vout_level} 462u {vout_level} 462.001u 0)
REN enable_src enable 1k
xshift vin vout 0 enable enable_vin level_shifter

* DUT
xdut vin_cmp vout_cmp 0 plus minus pbias enable enable_vin out comparator

* LOAD
XMLP load out vout vout sg13_hv_pmos w=2u l=0.4u ng=1
XMLN load out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

.control
set num_threads = 1
save v(plus) v(minus) v(out) i(vsensevin) i(vsensevout)

* TRIP POINT
tran 20n 480u 0 200n
let half = vout_level/2
set half = $&half
meas tran t_up when v(out)=$half rise=1 from=20u to=240u
meas tran t_down when v(out)=$half fall=1 from=240u to=460u
meas tran plus_up find v(plus) at=t_up
meas tran minus_up find v(minus) at=t_up
meas tran plus_down find v(plus) at=t_down
meas tran minus_down find v(minus) at=t_down
let trip = ((plus_up - minus_up) + (plus_down - minus_down))/2
let offset = 1000*trip

* SUPPLY CURRENT
let isupply = i(vsensevin) + i(vsensevout)
meas tran i_low avg isupply from=15u to=19u
meas tran i_high avg isupply from=230u to=239u
meas tran i_off avg isupply from=470u to=480u
meas tran out_off find v(out) at=480u
let iq_enabled = 1e6*max(i_low, i_high)
let iq_disabled = 1e9*i_off
let out_disabled = 1000*out_off
set offset = $&offset
set iq_enabled = $&iq_enabled
set iq_disabled = $&iq_disabled
set out_disabled = $&out_disabled

* STEP RESPONSE
alterparam phase = 2
alterparam vtrip = $&trip
reset
tran 5n 30u 0 20n
meas tran t_rise when v(out)=$half rise=1 from=10u to=20u
meas tran t_fall when v(out)=$half fall=1 from=20u to=30u
let delay = max(t_rise - 10u, t_fall - 20u)*1e6

* WAKE-UP
* o1 runs ahead of the mirror while the tail ramps, so out can pulse high after enable even with plus below minus
meas tran out_wake_max max v(out) from=2u to=10u
let wake = 0
if out_wake_max > $half
  meas tran t_wake when v(out)=$half fall=last from=2u to=10u
  let wake = (t_wake - 2.001u)*1e6
end
set wake = $&wake

* KICKBACK ON VREF
meas tran minus_max max v(minus) from=2u to=10u
meas tran minus_min min v(minus) from=2u to=10u
let kick = 1000*max(minus_max - 0.5, 0.5 - minus_min)
set kick = $&kick

echo "offset_mv = $offset"
echo "delay_us = $&delay"
echo "wake_us = $wake"
echo "vref_kick_mv = $kick"
echo "iq_enabled_ua = $iq_enabled"
echo "iq_disabled_na = $iq_disabled"
echo "out_disabled_mv = $out_disabled"
.endc
.end

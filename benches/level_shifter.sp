ISORA trim level shifter
.param vout_level=1.2 ramp=10u
.csparam vout_level={vout_level}
.csparam ramp={ramp}
.csparam vin_level={vdd}
.options method=gear reltol=1e-4

* SUPPLIES
* VIN comes up first and VOUT starts 10 us after it, as when the regulator starts
VSUP vsup 0 PWL(0 0 {ramp} {vdd})
RRAIL vsup vin 0.5
VOUTSRC vout_src 0 PWL(0 0 {ramp+10u} 0 {ramp+30u} {vout_level})
ROUTSRC vout_src vout 1
VSENSEVIN vin vin_ls 0
VSENSEVOUT vout vout_ls 0

* DRIVER
* A VOUT-domain inverter gives in real edges, and in follows VOUT while ctl is low
VCTL ctl 0 PWL(0 0 {ramp+50u} 0 {ramp+50.002u} {vout_level} {ramp+70u} {vout_level} {ramp+70.002u} 0)
XMDP in ctl vout vout sg13_hv_pmos w=1u l=0.4u ng=1
XMDN in ctl 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* DUT
xdut vin_ls vout_ls 0 in out level_shifter

* LOAD
* One divider trim inverter on its filtered VIN rail
XRF vin vfilt 0 rppd w=0.5u l=800u b=0
XCR vfilt 0 cap_cmim w=58u l=58u
XMLP load out vfilt vfilt sg13_hv_pmos w=2u l=0.4u ng=1
XMLN load out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

.control
set num_threads = 1
save v(in) v(out) v(vin) v(vout) i(vsensevin) i(vsensevout)
let t0 = ramp
let tstop = t0 + 90u
tran 1n $&tstop 0 50n
let t_powerup = t0+9u
let t_high_end = t0+49u
let t_high_start = t0+40u
let t_low_start = t0+60u
let t_low_end = t0+69u
let t_end = t0+89u

* POWER-UP
meas tran out_powerup find v(out) at=$&t_powerup
let vin_half = vin_level/2
let vout_half = vout_level/2
meas tran t_follow when v(out)=$&vin_half rise=1 from=$&t_powerup to=$&t_high_end
meas tran vout_follow find v(vout) at=t_follow

* STATIC CURRENT
let isupply = i(vsensevin) + i(vsensevout)
meas tran i_high avg isupply from=$&t_high_start to=$&t_high_end
meas tran i_low avg isupply from=$&t_low_start to=$&t_low_end
let static = 1e9*max(abs(i_high), abs(i_low))

* LEVELS
meas tran out_low find v(out) at=$&t_low_end
meas tran out_high find v(out) at=$&t_end
meas tran vin_high find v(vin) at=$&t_end

* DELAYS
* Measured as one interval because meas keeps only seven digits of an absolute time
meas tran fall_time trig v(in) val=$&vout_half fall=1 td=$&t_high_end targ v(out) val=$&vin_half fall=1 td=$&t_high_end
meas tran rise_time trig v(in) val=$&vout_half rise=1 td=$&t_low_end targ v(out) val=$&vin_half rise=1 td=$&t_low_end
let delay_fall = 1e9*fall_time
let delay_rise = 1e9*rise_time

echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "static_na = $&static"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "vin_v = $&vin_high"
echo "powerup_out_v = $&out_powerup"
echo "follow_vout_v = $&vout_follow"
.endc
.end

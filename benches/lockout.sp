ISORA lockout thresholds
.param iload=100u cout=0 code=16
.options method=gear reltol=1e-4
.include ../spice/isora.spice

* SUPPLY AND REFERENCE
* Up from 0 V to just below the thresholds, then through both at 0.5 mV/us, where the comparator's delay costs about 2 mV of VIN
VSUP vsup 0 PWL(0 0 10u 1.44 20u 1.44 100u 1.48 102u {vdd} 122u {vdd} 132u 1.45 212u 1.41)
RRAIL vrip vin 0.5
VREFSRC vref_src 0 0.50
RREF vref_src vref 10k

* RIPPLE
* 40 mV at 100 kHz on a plateau at the corner's supply; at 1.50 V it takes VIN down to 1.46 V, above the highest
* falling threshold allowed
BRIPPLE vrip vsup V = (time > 103u && time < 121u) ? 0.04*sin(2*3.14159265*100k*(time - 103u)) : 0

* TRIM CODE
ETRIM4 t4 0 vin 0 {floor(code/16) - 2*floor(code/32)}
ETRIM3 t3 0 vin 0 {floor(code/8) - 2*floor(code/16)}
ETRIM2 t2 0 vin 0 {floor(code/4) - 2*floor(code/8)}
ETRIM1 t1 0 vin 0 {floor(code/2) - 2*floor(code/4)}
ETRIM0 t0 0 vin 0 {code - 2*floor(code/2)}

* DUT
xdut vin 0 vout vref t4 t3 t2 t1 t0 isora

* LOAD
* The thresholds are taken at 0.1 mA, where the loop is stable at every VIN. The loop's margin at 10 mA near the
* falling threshold has a row of its own on the loop bench.
BLOAD vout 0 I = {iload} * tanh(max(v(vout), 0)/0.05)
.if (cout > 0)
XCOUT vout 0 cap_cmim w=25.82u l=25.82u m={cout/1p}
.endif

* TAIL PROBE
* A copy of the comparator's tail source at its own terminal voltages reads its saturation voltage.
BPROBES probe_s 0 V = v(vin)
BPROBEG probe_g 0 V = v(xdut.pbias)
BPROBED probe_d 0 V = v(xdut.xloop.xsup.tail)
XPROBE probe_d probe_g probe_s probe_s sg13_hv_pmos w=16u l=4u ng=1 m=1

.control
set num_threads = 1
save v(vin) v(vout) v(xdut.xloop.hold) v(xdut.xloop.gate) v(xdut.xloop.xsup.tail) @n.xprobe.nsg13_hv_pmos[vdss]
* uic starts every node at 0 V, so the lockout has to find its own state
tran 20n 212u 0 50n uic

* hold is at VIN in lockout and at ground once released
meas tran t_release when v(xdut.xloop.hold)=0.7 fall=1
meas tran rise_vin find v(vin) when v(xdut.xloop.hold)=0.7 fall=1
meas tran t_lock when v(xdut.xloop.hold)=0.7 rise=1 td=125u
meas tran fall_vin find v(vin) when v(xdut.xloop.hold)=0.7 rise=1 td=125u
let gate_drop = v(vin) - v(xdut.xloop.gate)
meas tran gate_drop_max max gate_drop from=0 to=$&t_release
meas tran vout_locked max v(vout) from=0 to=$&t_release
meas tran ripple_hold max v(xdut.xloop.hold) from=103u to=122u

* VOUT while VIN falls from 1.444 V to the lockout, where an unstable loop would ring; the first 13 us after the step
* from the corner's supply are left out, so the line transient does not count
let t_window = t_lock - 0.5u
meas tran window_high max v(vout) from=145u to=$&t_window
meas tran window_low min v(vout) from=145u to=$&t_window
let tail_vsd = v(vin) - v(xdut.xloop.xsup.tail)
meas tran tail_vsd_fall find tail_vsd at=$&t_lock
meas tran tail_vdsat_fall find @n.xprobe.nsg13_hv_pmos[vdss] at=$&t_lock

let hysteresis = 1000*(rise_vin - fall_vin)
let gate_hold = 1000*gate_drop_max
let vout_held = 1000*vout_locked
let tail_margin = 1000*(tail_vsd_fall - tail_vdsat_fall)
echo "rise_v = $&rise_vin"
echo "fall_v = $&fall_vin"
echo "hysteresis_mv = $&hysteresis"
echo "gate_hold_mv = $&gate_hold"
echo "vout_locked_mv = $&vout_held"
echo "tail_margin_mv = $&tail_margin"
echo "ripple_hold_v = $&ripple_hold"
let window_ripple = 1000*(window_high - window_low)
echo "window_ripple_mv = $&window_ripple"
.endc
.end

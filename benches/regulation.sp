ISORA regulation
.param code=16
.options method=gear reltol=1e-4
.include ../spice/isora.spice

* SUPPLY AND REFERENCE
VSUP vsup 0 {vdd}
RRAIL vsup vin 0.5
VREFSRC vref_src 0 0.50
RREF vref_src vref 10k

* TRIM CODE
ETRIM4 t4 0 vin 0 {floor(code/16) - 2*floor(code/32)}
ETRIM3 t3 0 vin 0 {floor(code/8) - 2*floor(code/16)}
ETRIM2 t2 0 vin 0 {floor(code/4) - 2*floor(code/8)}
ETRIM1 t1 0 vin 0 {floor(code/2) - 2*floor(code/4)}
ETRIM0 t0 0 vin 0 {code - 2*floor(code/2)}

* DUT
xdut vin 0 vout vref t4 t3 t2 t1 t0 isora

* LOAD
VSET iset 0 100u
VSENSE vout vload 0
BLOAD vload 0 I = v(iset) * tanh(max(v(vload), 0)/0.05)

* HEADROOM PROBE
* A copy of the transconductor MGM at its gate and drain voltages reads its saturation voltage.
* The core's own devices are renamed once it is extracted, so they can't be probed directly.
BPROBEG probe_g 0 V = v(xdut.xloop.xcore.voe)
BPROBED probe_d 0 V = v(xdut.s)
XPROBE probe_d probe_g 0 0 sg13_hv_nmos w=40u l=0.5u ng=4 m=1

.control
set num_threads = 1
save v(vout) i(vsup) i(vsense) v(xdut.xloop.gate) v(xdut.s) @n.xprobe.nsg13_hv_nmos[vdss]
dc VSET 100u 10m 9.9m

let vout_light = v(vout)[0]
let vout_heavy = v(vout)[1]
let error_light = abs(vout_light - 1.2)
let error_heavy = abs(vout_heavy - 1.2)
let vout_error = 1000*max(vecmax(error_light), vecmax(error_heavy))
let ground_current = 1e6*(-i(vsup)[1] - i(vsense)[1])
let gate_heavy = v(xdut.xloop.gate)[1]
let s_heavy = v(xdut.s)[1]
let s_light = v(xdut.s)[0]
let vdsat = @n.xprobe.nsg13_hv_nmos[vdss]
let margin = 1000*min(s_light - vdsat[0], s_heavy - vdsat[1])

echo "vout_error_mv = $&vout_error"
echo "vout_100u_v = $&vout_light"
echo "vout_10m_v = $&vout_heavy"
echo "gate_10m_v = $&gate_heavy"
echo "s_100u_v = $&s_light"
echo "s_10m_v = $&s_heavy"
echo "transconductor_margin_mv = $&margin"
echo "ground_current_10m_ua = $&ground_current"
.endc
.end

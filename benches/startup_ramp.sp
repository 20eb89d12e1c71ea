ISORA start-up overshoot over input ramps
.param iload=10m cout=100p code=16 ramp=10u
.param settle = {max(40u, ramp/4)}
.param sim_stop = {ramp + settle}
.param sim_step = {min(max(ramp/2000, 5n), 50n)}
.csparam sim_stop={sim_stop}
.csparam sim_step={sim_step}
.options method=gear reltol=1e-4
.include ../spice/isora.spice

* SUPPLY AND REFERENCE
VSUP vsup 0 PWL(0 0 {ramp} {vdd})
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
BLOAD vout 0 I = {iload} * tanh(max(v(vout), 0)/0.05)
.if (cout > 0)
XCOUT vout 0 cap_cmim w=25.82u l=25.82u m={cout/1p}
.endif

.control
set num_threads = 1
save v(vout)
tran $&sim_step $&sim_stop 0 $&sim_step uic

let tail_start = sim_stop - 10u
meas tran vout_peak max v(vout) from=0 to=$&sim_stop
meas tran vout_settled avg v(vout) from=$&tail_start to=$&sim_stop

* A regulator that never comes up would match its own settled value, so it is held to 1.20 V instead
let overshoot = 1000*(vout_peak - vout_settled)
if abs(vout_settled - 1.2) > 0.04
  let overshoot = 1000*max(vout_peak - 1.2, abs(vout_settled - 1.2))
end

echo "startup_overshoot_mv = $&overshoot"
echo "vout_settled_v = $&vout_settled"
.endc
.end

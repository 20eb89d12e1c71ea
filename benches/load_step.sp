ISORA load step
.param cout=100p code=16
.param ilight=100u iheavy=10m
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
* rising edge 5 to 6 us, falling edge 16 to 17 us
VSET iset 0 PWL(0 {ilight} 5u {ilight} 6u {iheavy} 16u {iheavy} 17u {ilight})
BLOAD vout 0 I = v(iset) * tanh(max(v(vout), 0)/0.05)
.if (cout > 0)
XCOUT vout 0 cap_cmim w=25.82u l=25.82u m={cout/1p}
.endif

.control
set num_threads = 1
save v(vout)
tran 2n 27u 0 10n
wrdata load_step.dat v(vout)

* rising edge
meas tran rise_start find v(vout) at=5u
meas tran rise_min min v(vout) from=5u to=16u
meas tran rise_final find v(vout) at=16u
meas tran rise_high max v(vout) from=8u to=16u
meas tran rise_low min v(vout) from=8u to=16u

* falling edge
meas tran fall_start find v(vout) at=16u
meas tran fall_max max v(vout) from=16u to=27u
meas tran fall_final find v(vout) at=27u
meas tran fall_high max v(vout) from=19u to=27u
meas tran fall_low min v(vout) from=19u to=27u

let undershoot = 1000*(rise_start - rise_min)
let overshoot = 1000*(fall_max - fall_start)
let rise_settle = 1000*max(rise_high - rise_final, rise_final - rise_low)
let fall_settle = 1000*max(fall_high - fall_final, fall_final - fall_low)
let settle_error = max(rise_settle, fall_settle)

echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "settle_error_mv = $&settle_error"
.endc
.end

ISORA output against trim code
.param iload=1m
.options method=gear reltol=1e-4
.include ../spice/isora.spice

* SUPPLY AND REFERENCE
VSUP vsup 0 {vdd}
RRAIL vsup vin 0.5
VREFSRC vref_src 0 0.50
RREF vref_src vref 10k

* TRIM CODE
VCODE code 0 16
BTRIM4 t4 0 V = v(vin) * (floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
BTRIM3 t3 0 V = v(vin) * (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
BTRIM2 t2 0 V = v(vin) * (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
BTRIM1 t1 0 V = v(vin) * (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
BTRIM0 t0 0 V = v(vin) * (floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))

* DUT
xdut vin 0 vout vref t4 t3 t2 t1 t0 isora

* LOAD
BLOAD vout 0 I = {iload} * tanh(max(v(vout), 0)/0.05)

.control
set num_threads = 1
save v(vout) v(code)
dc VCODE 0 31 1
wrdata trim_codes.dat v(vout)
let code0 = 1000*(v(vout)[0] - 1.2)
let code16 = 1000*(v(vout)[16] - 1.2)
let code31 = 1000*(v(vout)[31] - 1.2)
let step = (code31 - code0)/31
echo "code0_error_mv = $&code0"
echo "code16_error_mv = $&code16"
echo "code31_error_mv = $&code31"
echo "mean_step_mv = $&step"
.endc
.end

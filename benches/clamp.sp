ISORA overvoltage clamp threshold and delay
.param cout=0 code=16
.param iload=100u ipush=12m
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
* The shunt's current is taken from the regulator's terminal currents, since the extracted core splits the
* shunt into fingers with no stable names: what VAM carries in, plus the pass device's current, less both at rest.
VAM vout vout_pin DC 0
xdut vin 0 vout_pin vref t4 t3 t2 t1 t0 isora

* LOAD
BLOAD vout 0 I = {iload} * tanh(max(v(vout), 0)/0.05)
.if (cout > 0)
XCOUT vout 0 cap_cmim w=25.82u l=25.82u m={cout/1p}
.endif

* PUSHED CURRENT
* threshold ramp from 20 to 70 us, back to 0 by 80 us, delay step with a 100 ns edge at 100 us
* The step is held to the end of the run, since removing 12 mA while the shunt still sinks it takes VOUT to 0 V.
IPUSH 0 vout PWL(0 0 20u 0 70u {ipush} 80u 0 100u 0 100.1u {ipush})

.control
set num_threads = 1
save v(vout) i(vam) @n.xdut.xloop.xpass.xmp.nsg13_hv_pmos[ids]
tran 2n 101u 0 20n
let iin = i(vam) + abs(@n.xdut.xloop.xpass.xmp.nsg13_hv_pmos[ids])
meas tran irest find iin at=19u
let ishunt = iin - irest

* threshold
meas tran vreg find v(vout) at=19u
meas tran ttrip when ishunt=1m rise=1 from=20u to=70u
meas tran vtrip find v(vout) at=ttrip
let threshold = 1000*(vtrip - vreg)

* delay
meas tran delay trig v(vout) val=$&vtrip rise=1 td=100u targ ishunt val=1m rise=1 td=100u
let delay_ns = 1e9*delay

echo "threshold_mv = $&threshold"
echo "delay_ns = $&delay_ns"
.endc
.end

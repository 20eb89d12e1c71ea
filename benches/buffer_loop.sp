ISORA buffer loop gain
.param iload=10m cout=100p code=16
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
xdut vin 0 vout vout vref t4 t3 t2 t1 t0 fvf_a fvf_b tap16 pbias isora_loop

* LOOP BREAK
* The current goes into the node on the probe's plus side, and that node's voltage is taken
VINJ fvf_b fvf_a DC 0 AC 1
IINJ 0 fvf_b DC 0 AC 0

* LOAD
BLOAD vout 0 I = {iload} * tanh(max(v(vout), 0)/0.05)
.if (cout > 0)
XCOUT vout 0 cap_cmim w=25.82u l=25.82u m={cout/1p}
.endif

.control
set num_threads = 1
save v(fvf_b) i(vinj)

* voltage injection
ac dec 100 1 1g
set voltage_run = $curplot

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 1 1g
set current_run = $curplot

* return ratio, from Tian et al., Striving for Small-Signal Stability, IEEE Circuits and Devices Magazine, 2001
let v1 = {$voltage_run}.v(fvf_b)
let i1 = {$voltage_run}.i(vinj)
let v2 = {$current_run}.v(fvf_b)
let i2 = {$current_run}.i(vinj)
let gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let gain_re = real(gain)
let gain_im = imag(gain)

set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat gain_re gain_im
.endc
.end

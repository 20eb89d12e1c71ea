ISORA start-up
.param iload=10m cout=100p code=16
.param vrs_design=0.0615
.csparam vrs_design={vrs_design}
.options method=gear reltol=1e-4
.include ../spice/isora.spice

* SUPPLY AND REFERENCE
VSUP vsup 0 PWL(0 0 10u {vdd})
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
save v(vout) v(xdut.xloop.xbias.rs)
* uic starts every node at 0 V, so nothing begins in the regulating state
tran 5n 220u 0 20n uic
wrdata startup.dat v(vout)

meas tran vout_early find v(vout) at=30u
meas tran vout_late avg v(vout) from=200u to=220u
meas tran rs_early find v(xdut.xloop.xbias.rs) at=30u
meas tran rs_late avg v(xdut.xloop.xbias.rs) from=200u to=220u
let vout_start = v(vout)[0]

* A dead regulator or bias would match its own settled value, so it is held to the nominal one instead
let startup_error = 1000*abs(vout_early - vout_late)
if abs(vout_late - 1.2) > 0.04
  let startup_error = 1000*abs(vout_early - 1.2)
end
let bias_ratio = rs_early/rs_late
if (rs_late < 0.5*vrs_design) | (rs_late > 2*vrs_design)
  let bias_ratio = rs_early/vrs_design
end

echo "startup_error_mv = $&startup_error"
echo "bias_ratio = $&bias_ratio"
echo "vout_t0_v = $&vout_start"
echo "vout_settled_v = $&vout_late"
.endc
.end

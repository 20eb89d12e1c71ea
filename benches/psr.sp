ISORA supply rejection
.param iload=10m cout=100p code=16
.options method=gear reltol=1e-4
.include ../spice/isora.spice

* SUPPLY AND REFERENCE
VSUP vsup 0 DC {vdd} AC 1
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
ac dec 50 10 100meg
wrdata psr.dat vdb(vout)

* 1 MHz is a sweep point, and a meas window may drop it by rounding, so the band is cut here
let psr_band = vdb(vout) - 1000*(real(frequency) gt 1.0001e6)
let psr_worst = vecmax(psr_band)

meas ac psr_at_1k find vdb(vout) at=1k
meas ac psr_at_100k find vdb(vout) at=100k
meas ac psr_at_1meg find vdb(vout) at=1meg

echo "psr_max_db = $&psr_worst"
echo "psr_1k_db = $&psr_at_1k"
echo "psr_100k_db = $&psr_at_100k"
echo "psr_1meg_db = $&psr_at_1meg"
.endc
.end

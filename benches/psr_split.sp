ISORA supply injection split
.param iload=10m cout=100p code=16
.options method=gear reltol=1e-4
.include ../spice/isora.spice

* SUPPLIES
* Each block has its own copy of the rail, so its share of VOUT ripple can be driven alone.
* The bias and the core share pbias, whose tracking of VIN is part of the design, so they share a rail.
VSUP vsup 0 {vdd}
RRAIL vsup vin 0.5
VPASS vin_pass vin DC 0 AC 0
VCORE vin_core vin DC 0 AC 0
VDIV vin_div vin DC 0 AC 0
VREFSRC vref_src 0 0.50
RREF vref_src vref 10k

* TRIM CODE
ETRIM4 t4 0 vin_div 0 {floor(code/16) - 2*floor(code/32)}
ETRIM3 t3 0 vin_div 0 {floor(code/8) - 2*floor(code/16)}
ETRIM2 t2 0 vin_div 0 {floor(code/4) - 2*floor(code/8)}
ETRIM1 t1 0 vin_div 0 {floor(code/2) - 2*floor(code/4)}
ETRIM0 t0 0 vin_div 0 {code - 2*floor(code/2)}

* DUT
xbias vin_core 0 pbias ncas vb1 bias
xcore vin_core 0 vout vref fb gate pbias ncas vb1 s s 0 core
xpass vin_pass gate vout pass_device
xdiv vin_div vout 0 fb t4 t3 t2 t1 t0 tap16 divider

* AC HOLD
* A large bench capacitor holds VOUT still at the test frequency, so each path's current can be read.
VHOLD vout hold 0
CHOLD hold 0 1

* LOAD
BLOAD vout 0 I = {iload} * tanh(max(v(vout), 0)/0.05)
.if (cout > 0)
XCOUT vout 0 cap_cmim w=25.82u l=25.82u m={cout/1p}
.endif

.control
set num_threads = 1
save v(gate) i(vhold) @n.xpass.xmp.nsg13_hv_pmos[gm] @n.xpass.xmp.nsg13_hv_pmos[gds]
setplot const
let gm = 0
let gds = 0
let total = 0
let gate_core = 0
let gate_div = 0
let gate_pass = 0
op
let const.gm = @n.xpass.xmp.nsg13_hv_pmos[gm]
let const.gds = @n.xpass.xmp.nsg13_hv_pmos[gds]

* ALL RAILS
alter vpass acmag = 1
alter vcore acmag = 1
alter vdiv acmag = 1
ac lin 1 1meg 1meg
let const.total = i(vhold)

* ONE RAIL AT A TIME
alter vpass acmag = 0
alter vdiv acmag = 0
ac lin 1 1meg 1meg
let const.gate_core = v(gate)
alter vcore acmag = 0
alter vdiv acmag = 1
ac lin 1 1meg 1meg
let const.gate_div = v(gate)
alter vdiv acmag = 0
alter vpass acmag = 1
ac lin 1 1meg 1meg
let const.gate_pass = v(gate)

* TERMS IN MA/V
setplot const
* the pass device's own term holds its gds and the ripple its gate capacitance couples into the gate
let pass_gds = 1e3*(gds - gm*gate_pass)
let gate_error = 1e3*gm*(1 - gate_core)
let tap_tree = -1e3*gm*gate_div
let sum = pass_gds + gate_error + tap_tree
let measured = 1e3*total
foreach term pass_gds gate_error tap_tree sum measured
  let term_ma = mag($term)
  let term_deg = 180/pi*cph($term)
  echo "$term = $&term_ma mA/V at $&term_deg deg"
end
.endc
.end

* ISORA top levels
.include core.spice

* isora_loop keeps both loop breaks as pin pairs: vdrive and vout, fvf_a and fvf_b.
* tap16 and pbias reach the trim comparator.
.subckt isora_loop vin gnd vdrive vout vref trim4 trim3 trim2 trim1 trim0 fvf_a fvf_b tap16 pbias
xbias vin gnd pbias ncas vb1 bias
xcore vin gnd vout vref fb gate pbias ncas vb1 fvf_a fvf_b core
xpass vin gate vdrive pass_device
xdiv vin vout gnd fb trim4 trim3 trim2 trim1 trim0 tap16 divider

* WIRE LOADS
XWOUT vout gnd cparasitic C=100f
XWBIAS ncas gnd cparasitic C=20f
XWVB1 vb1 gnd cparasitic C=20f
.ends isora_loop

.subckt isora vin gnd vout vref trim4 trim3 trim2 trim1 trim0
xloop vin gnd vout vout vref trim4 trim3 trim2 trim1 trim0 s s tap16 pbias isora_loop
.ends isora

* ISORA top levels
.include core.spice

* isora_loop keeps both loop breaks as pin pairs: vdrive and vout, fvf_a and fvf_b.
* tap16 and pbias reach the trim comparator.
.subckt isora_loop vin gnd vdrive vout vref trim4 trim3 trim2 trim1 trim0 fvf_a fvf_b tap16 pbias
xbias vin gnd pbias ncas vb1 bias
xsup vin gnd vref gate hold pbias vref_soft supervisor
xcore vin gnd vout vref_soft fb gate pbias ncas vb1 fvf_a fvf_b hold core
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

* isora_trim adds the trim comparator and six level shifters (five trim pins and the comparator's VIN-domain enable).
* The search logic drives code4..code0 and enable.
.subckt isora_trim vin gnd vout vref code4 code3 code2 code1 code0 enable high
xloop vin gnd vout vout vref trim4 trim3 trim2 trim1 trim0 s s tap16 pbias isora_loop
xcompare vin vout gnd tap16 vref pbias enable enable_vin high comparator
xshift4 vin vout gnd code4 trim4 level_shifter
xshift3 vin vout gnd code3 trim3 level_shifter
xshift2 vin vout gnd code2 trim2 level_shifter
xshift1 vin vout gnd code1 trim1 level_shifter
xshift0 vin vout gnd code0 trim0 level_shifter
xshift_enable vin vout gnd enable enable_vin level_shifter
.ends isora_trim

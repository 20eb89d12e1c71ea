ISORA booster gains at rest
.param voe_dc=0.94
.options method=gear reltol=1e-4
.include ../build/netlist/boost.spice

* SUPPLY AND OPERATING POINT
* The booster sits at the regulator's 10 mA operating point: fb at VREF, voe and z at their settled level.
VSUP vin 0 DC {vdd} AC 0
VREF vref 0 0.5
VFB fb 0 DC 0.5 AC 0
VVOE voe 0 {voe_dc}
VZ z 0 {voe_dc}
xbias vin 0 pbias ncas vb1 bias
xboost vin 0 fb vref voe z pbias ncas boost

.control
set num_threads = 1
save i(vvoe) i(vz)

* VIN ripple, with the bias on the same rail
alter vsup acmag = 1
ac dec 10 1k 10meg
let vin_gain = abs(i(vvoe)) + abs(i(vz))
meas ac vin_to_voe max vin_gain from=1k to=10meg
let vin_us = 1e6*vin_to_voe
echo "boost_vin_gain_us = $&vin_us"

* VOUT at low frequency, where fb sees it through the divider
alter vsup acmag = 0
alter vfb acmag = 0.4167
ac dec 10 1k 10meg
let vout_gain = abs(i(vvoe)) + abs(i(vz))
meas ac vout_to_voe max vout_gain from=1k to=10meg
let vout_us = 1e6*vout_to_voe
echo "boost_vout_gain_us = $&vout_us"
.endc
.end

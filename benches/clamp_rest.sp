ISORA overvoltage clamp at rest
.param z_dc=0.94
.options method=gear reltol=1e-4
.include ../build/netlist/clamp.spice

* SUPPLY AND OPERATING POINT
* The clamp sits at the regulated point: fb at VREF, VOUT at 1.20 V, z at its 10 mA level.
VSUP vin 0 DC {vdd} AC 0
VREF vref 0 0.5
VFB fb 0 DC 0.5 AC 0
VOUT vout 0 DC 1.2 AC 0
VZ z 0 {z_dc}
xbias vin 0 pbias ncas vb1 bias
xclamp vin 0 vout fb vref pbias ncas z clamp

.control
set num_threads = 1
save i(vout) i(vz) @n.xclamp.xmi.nsg13_hv_nmos[ids] @n.xclamp.xmpo.nsg13_hv_pmos[ids]

* rest current from a transient
tran 10n 10u
let shunt = abs(i(vout)) + abs(i(vz))
let drive = abs(@n.xclamp.xmi.nsg13_hv_nmos[ids]) + abs(@n.xclamp.xmpo.nsg13_hv_pmos[ids])
let total = shunt + drive
meas tran rest avg total from=9u to=10u
let rest_ua = 1e6*rest
echo "rest_ua = $&rest_ua"

* VIN ripple, with the bias on the same rail; z is the node between RZ and CZ, a few hundred ohms from voe
alter vsup acmag = 1
ac dec 10 1k 10meg
let vin_gain = abs(i(vout))
meas ac vin_to_vout max vin_gain from=1k to=10meg
let vin_us = 1e6*vin_to_vout
echo "vin_gain_us = $&vin_us"
let vin_z = abs(i(vz))
meas ac vin_to_z max vin_z from=1k to=10meg
let vin_z_us = 1e6*vin_to_z
echo "vin_z_gain_us = $&vin_z_us"

* VOUT, with fb following it through the divider
alter vsup acmag = 0
alter vout acmag = 1
alter vfb acmag = 0.4167
ac dec 10 1k 10meg
let vout_gain = abs(i(vout))
meas ac vout_to_vout max vout_gain from=1k to=10meg
let vout_us = 1e6*vout_to_vout
echo "vout_gain_us = $&vout_us"
let vout_z = abs(i(vz))
meas ac vout_to_z max vout_z from=1k to=10meg
let vout_z_us = 1e6*vout_to_z
echo "vout_z_gain_us = $&vout_z_us"
.endc
.end

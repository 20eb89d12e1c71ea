* ISORA core: error amplifier, buffer, boosters, overvoltage clamp and the compensation capacitors
.subckt core vin gnd vout vref fb gate pbias ncas vb1 fvf_a fvf_b hold
xea vin gnd vref fb voe pbias ncas error_amp
xbuf vin gnd voe gate vb1 pbias ncas vout fvf_a fvf_b z buffer
xboost vin gnd fb vref voe z pbias ncas boost

* CLAMP
xclamp vin gnd vout fb vref pbias ncas z clamp

* DRIVE HOLD
* Holds voe, and CZ through RZ, at no-drive while the supervisor locks the regulator out
XMHOLD voe hold gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1

* COMPENSATION
* CC, 1 pF Miller capacitor from VOUT into node S
XCC vout fvf_b cap_cmim w=25.82u l=25.82u
* CF, 0.15 pF, feedback pole at fb
XCF fb gnd cap_cmim w=10u l=10u
* CFF, 4.2 pF across the divider's upper leg
XCFF vout fb cap_cmim w=52.9u l=52.9u

.ends core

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

* WIRE LOADS
* From the core's extraction: each net's total wiring capacitance, the share to VIN where it passes 10 fF
XWZ1 z vin cparasitic C=22f
XWZ2 z gnd cparasitic C=244f
XWGATE1 gate vin cparasitic C=70f
XWGATE2 gate gnd cparasitic C=177f
XWFB fb gnd cparasitic C=236f
XWOUT vout gnd cparasitic C=233f
XWS fvf_b gnd cparasitic C=166f
XWVOE voe gnd cparasitic C=81f
XWA fvf_a gnd cparasitic C=45f
XWREF vref gnd cparasitic C=55f
XWHOLD hold gnd cparasitic C=18f
XWNCAS ncas gnd cparasitic C=79f
XWVB1 vb1 gnd cparasitic C=29f
XWPB1 pbias vin cparasitic C=354f
XWPB2 pbias gnd cparasitic C=116f

.ends core

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OVERVOLTAGE CLAMP} -300 -820 0 0 0.4 0.4 {}
T {A PMOS pair compares fb with VREF. The fb side is 18 um against 13 um, so the pair balances only
with fb about 19 mV above VREF, and y stays at ground below that. Past it, MI turns on and its current is
mirrored into the shunt MS and into the sink MZ, which discharges CZ so that the loop recovers while the
shunt holds VOUT. Every stage after y carries no current at rest.} -300 -780 0 0 0.25 0.25 {}
C {iopin.sym} -300 -660 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -630 0 0 {name=p2 lab=gnd}
C {iopin.sym} -300 -600 0 0 {name=p3 lab=vout}
C {ipin.sym} -300 -570 0 0 {name=p4 lab=fb}
C {ipin.sym} -300 -540 0 0 {name=p5 lab=vref}
C {ipin.sym} -300 -510 0 0 {name=p6 lab=pbias}
C {ipin.sym} -300 -480 0 0 {name=p7 lab=ncas}
C {iopin.sym} -300 -450 0 0 {name=p8 lab=z}
T {DETECTOR} 60 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=MT l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one bias unit: 2.6 uA} 240 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -630 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -570 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -450 0 0 {name=MA l=1u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {three 6 um fingers against MB's two of 6.5 um: the 18:13 ratio is the built-in offset} -100 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -480 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 80 -450 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 120 -420 0 1 {name=l7 lab=d}
C {lab_pin.sym} 120 -450 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -450 0 0 {name=MB l=1u w=13u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two fingers; small, since MA's gate loads fb} 440 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -480 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 -450 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 420 -420 0 1 {name=l11 lab=y}
C {lab_pin.sym} 420 -450 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=MNA l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load diode} -40 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -330 0 1 {name=l13 lab=d}
C {lab_pin.sym} 80 -300 0 0 {name=l14 lab=d}
C {lab_pin.sym} 120 -270 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 120 -300 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to MNA} 440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=y}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=d}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=gnd}
T {COMPENSATION} 560 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -450 0 0 {name=CM model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
T {0.1 pF Miller from VOUT into y. It sets the clamp loop's crossing at 0 and 100 pF,
and VOUT's own rise lifts y on the edge. At 0.05 pF the loop rings at 100 pF.} 640 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -480 0 1 {name=l21 lab=vout}
C {lab_pin.sym} 600 -420 0 1 {name=l22 lab=y}
T {CLASS-AB DRIVE} 760 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MI l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off with y at ground; tens of uA on the edge} 840 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 1 {name=l23 lab=w}
C {lab_pin.sym} 780 -300 0 0 {name=l24 lab=y}
C {lab_pin.sym} 820 -270 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 820 -300 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l27 lab=vin}
C {lab_pin.sym} 780 -600 0 0 {name=l28 lab=w}
C {lab_pin.sym} 820 -570 0 1 {name=l29 lab=w}
C {lab_pin.sym} 820 -600 0 1 {name=l30 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=MPO l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x5 into the shunt's diode} 1140 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -630 0 1 {name=l31 lab=vin}
C {lab_pin.sym} 1080 -600 0 0 {name=l32 lab=w}
C {lab_pin.sym} 1120 -570 0 1 {name=l33 lab=g}
C {lab_pin.sym} 1120 -600 0 1 {name=l34 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one fiftieth of MS. At 2 um the clamp oscillated at fast_hot while it held a pushed current} 1140 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -330 0 1 {name=l35 lab=g}
C {lab_pin.sym} 1080 -300 0 0 {name=l36 lab=g}
C {lab_pin.sym} 1120 -270 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 1120 -300 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MG l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias unit; holds g at ground against MPO's leakage when hot} 1140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -130 0 1 {name=l39 lab=g}
C {lab_pin.sym} 1080 -100 0 0 {name=l40 lab=ncas}
C {lab_pin.sym} 1120 -70 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 1120 -100 0 1 {name=l42 lab=gnd}
T {SHUNT AND CZ SINK} 1360 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MS l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shunt, 200 um: 10 mA with g near 1.3 V at tt; hv, since g swings to VIN} 1440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -330 0 1 {name=l43 lab=vout}
C {lab_pin.sym} 1380 -300 0 0 {name=l44 lab=g}
C {lab_pin.sym} 1420 -270 0 1 {name=l45 lab=gnd}
C {lab_pin.sym} 1420 -300 0 1 {name=l46 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -300 0 0 {name=MZ l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3/200 of the shunt current out of z. With 1 um VOUT stays clamped for about 10 us after the edge,
with 4 um the clamp rings at fast_hot with 100 pF.} 1740 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -330 0 1 {name=l47 lab=z}
C {lab_pin.sym} 1680 -300 0 0 {name=l48 lab=g}
C {lab_pin.sym} 1720 -270 0 1 {name=l49 lab=gnd}
C {lab_pin.sym} 1720 -300 0 1 {name=l50 lab=gnd}
T {WIRE LOADS} -300 0 0 0 0.3 0.3 {}
T {from the core's extraction: each net's total wiring capacitance, the share to VIN where it passes 10 fF} -300 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 120 0 0 {name=CW1 model=cparasitic C=53f spiceprefix=X}
C {lab_pin.sym} -300 90 0 0 {name=lw1 lab=g}
C {lab_pin.sym} -300 150 0 0 {name=lw2 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -220 120 0 0 {name=CW2 model=cparasitic C=42f spiceprefix=X}
C {lab_pin.sym} -220 90 0 0 {name=lw3 lab=y}
C {lab_pin.sym} -220 150 0 0 {name=lw4 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -140 120 0 0 {name=CW3 model=cparasitic C=32f spiceprefix=X}
C {lab_pin.sym} -140 90 0 0 {name=lw5 lab=tail}
C {lab_pin.sym} -140 150 0 0 {name=lw6 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -60 120 0 0 {name=CW4 model=cparasitic C=27f spiceprefix=X}
C {lab_pin.sym} -60 90 0 0 {name=lw7 lab=d}
C {lab_pin.sym} -60 150 0 0 {name=lw8 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 20 120 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=lw9 lab=w}
C {lab_pin.sym} 20 150 0 0 {name=lw10 lab=gnd}

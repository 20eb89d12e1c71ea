v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ERROR AMPLIFIER} 40 -560 0 0 0.4 0.4 {}
T {PMOS pair in weak inversion, bulk to source, wide-swing cascoded NMOS load.
inp takes VREF and inn takes fb, so out falls when VOUT rises.} 40 -520 0 0 0.25 0.25 {}
C {iopin.sym} 40 -440 0 0 {name=p1 lab=vin}
C {iopin.sym} 40 -410 0 0 {name=p2 lab=gnd}
C {ipin.sym} 40 -380 0 0 {name=p3 lab=inp}
C {ipin.sym} 40 -350 0 0 {name=p4 lab=inn}
C {opin.sym} 40 -320 0 0 {name=p5 lab=out}
C {ipin.sym} 40 -290 0 0 {name=p6 lab=pbias}
C {ipin.sym} 40 -260 0 0 {name=p7 lab=ncas}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -400 0 0 {name=MT l=4u w=96u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, three bias units of 32/4 um: 7.8 uA} 440 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -450 0 0 {name=l1 lab=vin}
N 400 -450 400 -430 {lab=vin}
N 400 -400 430 -400 {lab=vin}
C {lab_pin.sym} 430 -400 0 1 {name=l2 lab=vin}
N 360 -400 340 -400 {lab=pbias}
C {lab_pin.sym} 340 -400 0 0 {name=l3 lab=pbias}
N 400 -370 400 -340 {lab=tail}
N 280 -340 400 -340 {lab=tail}
N 400 -340 520 -340 {lab=tail}
N 280 -340 280 -310 {lab=tail}
N 520 -340 520 -310 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -280 0 1 {name=MA l=1.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm/Id near 25; L = 1.5 um lifts the output ceiling} 80 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -280 0 0 {name=MB l=1.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to MA, common centroid} 560 -300 0 0 0.2 0.2 {}
N 280 -280 250 -280 {lab=tail}
C {lab_pin.sym} 250 -280 0 0 {name=l4 lab=tail}
N 520 -280 550 -280 {lab=tail}
C {lab_pin.sym} 550 -280 0 1 {name=l5 lab=tail}
N 320 -280 360 -280 {lab=inp}
C {lab_pin.sym} 360 -280 0 1 {name=l6 lab=inp}
N 480 -280 440 -280 {lab=inn}
C {lab_pin.sym} 440 -280 0 0 {name=l7 lab=inn}
N 280 -250 280 -220 {lab=dg}
N 280 -220 280 -190 {lab=dg}
N 280 -220 250 -220 {lab=dg}
C {lab_pin.sym} 250 -220 0 0 {name=l8 lab=dg}
N 520 -250 520 -220 {lab=out}
N 520 -220 520 -190 {lab=out}
N 520 -220 600 -220 {lab=out}
C {lab_pin.sym} 600 -220 0 1 {name=l9 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 1 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode-side cascode} 120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -160 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output cascode, matched to M5} 560 -180 0 0 0.2 0.2 {}
N 320 -160 400 -160 {lab=ncas}
N 400 -160 480 -160 {lab=ncas}
C {lab_pin.sym} 400 -160 0 0 {name=l10 lab=ncas}
N 280 -160 250 -160 {lab=gnd}
C {lab_pin.sym} 250 -160 0 0 {name=l11 lab=gnd}
N 520 -160 550 -160 {lab=gnd}
C {lab_pin.sym} 550 -160 0 1 {name=l12 lab=gnd}
N 280 -130 280 -70 {lab=cas}
N 520 -130 520 -70 {lab=cb}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -40 0 1 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load mirror, long L for offset and noise} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -40 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to M3} 560 -60 0 0 0.2 0.2 {}
N 320 -40 400 -40 {lab=dg}
N 400 -40 480 -40 {lab=dg}
C {lab_pin.sym} 400 -40 0 0 {name=l13 lab=dg}
N 280 -40 250 -40 {lab=gnd}
C {lab_pin.sym} 250 -40 0 0 {name=l14 lab=gnd}
N 520 -40 550 -40 {lab=gnd}
C {lab_pin.sym} 550 -40 0 1 {name=l15 lab=gnd}
N 280 -10 280 20 {lab=gnd}
N 280 20 400 20 {lab=gnd}
N 400 20 520 20 {lab=gnd}
N 520 -10 520 20 {lab=gnd}
C {lab_pin.sym} 400 20 0 0 {name=l16 lab=gnd}
C {lab_pin.sym} 400 -340 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 280 -70 0 0 {name=l19 lab=cas}
C {lab_pin.sym} 520 -70 0 1 {name=l20 lab=cb}
T {WIRE LOADS} 40 80 0 0 0.3 0.3 {}
T {from the core's extraction: each net's total wiring capacitance, the share to VIN where it passes 10 fF} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 200 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 40 170 0 0 {name=lw1 lab=tail}
C {lab_pin.sym} 40 230 0 0 {name=lw2 lab=vin}
C {sg13g2_pr/cap_cpara.sym} 120 200 0 0 {name=CW2 model=cparasitic C=66f spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=lw3 lab=tail}
C {lab_pin.sym} 120 230 0 0 {name=lw4 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=CW3 model=cparasitic C=65f spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=lw5 lab=dg}
C {lab_pin.sym} 200 230 0 0 {name=lw6 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 280 200 0 0 {name=CW4 model=cparasitic C=21f spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=lw7 lab=cas}
C {lab_pin.sym} 280 230 0 0 {name=lw8 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 200 0 0 {name=CW5 model=cparasitic C=21f spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=lw9 lab=cb}
C {lab_pin.sym} 360 230 0 0 {name=lw10 lab=gnd}

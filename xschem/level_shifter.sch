v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRIM LEVEL SHIFTER} 0 -720 0 0 0.4 0.4 {}
T {Cross-coupled latch from VIN with a series PMOS on each side gated like its pull-down,
so the pull-downs see little contention. out follows in, 0 or VIN.} 0 -680 0 0 0.25 0.25 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 -570 0 0 {name=p2 lab=vout}
C {iopin.sym} 0 -540 0 0 {name=p3 lab=gnd}
C {ipin.sym} 0 -510 0 0 {name=p4 lab=in}
C {opin.sym} 0 -480 0 0 {name=p5 lab=out}
T {INPUT INVERTER (VOUT)} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 0 {name=MIP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {makes inb for MN2 and MP4} 140 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -350 0 1 {name=l1 lab=vout}
C {lab_pin.sym} 80 -320 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -320 0 1 {name=l3 lab=vout}
N 120 -290 120 -230 {lab=inb}
C {lab_pin.sym} 120 -260 0 1 {name=l4 lab=inb}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l5 lab=in}
C {lab_pin.sym} 120 -200 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=gnd}
T {LATCH (VIN)} 400 -720 0 0 0.3 0.3 {}
T {With VOUT at 0 V both pull-downs are off and the race on the VIN ramp sets the state.
MP1 is four times MP2 and MC holds a to VIN, so out comes up low.} 400 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -560 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 x MP2 for the power-up state} 340 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -590 0 1 {name=l8 lab=vin}
C {lab_pin.sym} 480 -560 0 0 {name=l9 lab=b}
C {lab_pin.sym} 520 -560 0 1 {name=l10 lab=vin}
N 520 -530 520 -480 {lab=p1}
C {lab_pin.sym} 520 -505 0 1 {name=l11 lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -450 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate at in: nearly off while MN1 pulls a down} 300 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -450 0 0 {name=l12 lab=in}
C {lab_pin.sym} 520 -450 0 1 {name=l13 lab=vin}
N 520 -420 520 -330 {lab=a}
C {lab_pin.sym} 520 -370 0 1 {name=l14 lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong: wins with a 1.0 V gate at ss, -40 C, 1.5 V} 300 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -300 0 0 {name=l15 lab=in}
C {lab_pin.sym} 520 -300 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 520 -270 0 1 {name=l17 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -560 0 0 {name=MP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak side} 840 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -590 0 1 {name=l18 lab=vin}
C {lab_pin.sym} 780 -560 0 0 {name=l19 lab=a}
C {lab_pin.sym} 820 -560 0 1 {name=l20 lab=vin}
N 820 -530 820 -480 {lab=p2}
C {lab_pin.sym} 820 -505 0 1 {name=l21 lab=p2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -450 0 0 {name=MP4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate at inb} 840 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -450 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 820 -450 0 1 {name=l23 lab=vin}
N 820 -420 820 -330 {lab=b}
C {lab_pin.sym} 820 -370 0 1 {name=l24 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to MN1} 840 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -300 0 0 {name=l25 lab=inb}
C {lab_pin.sym} 820 -300 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 820 -270 0 1 {name=l27 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -560 0 0 {name=MC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate capacitor, a to VIN: couples a up on a fast VIN ramp} 1040 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -590 0 1 {name=l28 lab=vin}
C {lab_pin.sym} 980 -560 0 0 {name=l29 lab=a}
C {lab_pin.sym} 1020 -560 0 1 {name=l30 lab=vin}
C {lab_pin.sym} 1020 -530 0 1 {name=l31 lab=vin}
T {OUTPUT INVERTER (VIN)} 1200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -320 0 0 {name=MOP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as the trim pin's own inverter} 1340 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -350 0 1 {name=l32 lab=vin}
C {lab_pin.sym} 1280 -320 0 0 {name=l33 lab=a}
C {lab_pin.sym} 1320 -320 0 1 {name=l34 lab=vin}
N 1320 -290 1320 -230 {lab=out}
C {lab_pin.sym} 1320 -260 0 1 {name=l35 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l36 lab=a}
C {lab_pin.sym} 1320 -200 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 1320 -170 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1460 -200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {out runs to the divider's trim pin} 1490 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -230 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1460 -170 0 0 {name=l40 lab=gnd}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BOOSTERS} -200 -700 0 0 0.4 0.4 {}
T {A PMOS pair compares fb with VREF, so both senses are referred to ground and no offset is stored after an edge.
Each side reaches its diode only past a threshold sink from ncas, which sets the dead band. On a droop the
excess is mirrored into voe and into the RZ-CZ node z, on an overshoot it is mirrored out of voe.} -200 -660 0 0 0.25 0.25 {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -530 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 -500 0 0 {name=p3 lab=fb}
C {ipin.sym} -200 -470 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=voe}
C {iopin.sym} -200 -410 0 0 {name=p6 lab=z}
C {ipin.sym} -200 -380 0 0 {name=p7 lab=pbias}
C {ipin.sym} -200 -350 0 0 {name=p8 lab=ncas}
T {SENSE PAIR} 200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=MBT l=4u w=96u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {three bias units: 7.8 uA} 340 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -450 0 1 {name=l1 lab=vin}
N 320 -420 350 -420 {lab=vin}
C {lab_pin.sym} 350 -420 0 1 {name=l2 lab=vin}
N 280 -420 260 -420 {lab=pbias}
C {lab_pin.sym} 260 -420 0 0 {name=l3 lab=pbias}
N 320 -390 320 -340 {lab=btail}
N 200 -340 320 -340 {lab=btail}
N 320 -340 440 -340 {lab=btail}
C {lab_pin.sym} 320 -340 0 0 {name=l4 lab=btail}
N 200 -340 200 -310 {lab=btail}
N 440 -340 440 -310 {lab=btail}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -280 0 1 {name=MBF l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {droop side} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -280 0 0 {name=MBR l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {overshoot side, matched to MBF} 470 -300 0 0 0.2 0.2 {}
N 200 -280 170 -280 {lab=btail}
C {lab_pin.sym} 170 -280 0 0 {name=l5 lab=btail}
N 440 -280 470 -280 {lab=btail}
C {lab_pin.sym} 470 -280 0 1 {name=l6 lab=btail}
N 240 -280 280 -280 {lab=fb}
C {lab_pin.sym} 280 -280 0 1 {name=l7 lab=fb}
N 400 -280 360 -280 {lab=vref}
C {lab_pin.sym} 360 -280 0 0 {name=l8 lab=vref}
T {DROOP DEAD BAND} 0 -100 0 0 0.3 0.3 {}
N 200 -250 200 -220 {lab=yd}
N 200 -220 200 -190 {lab=yd}
N 80 -220 200 -220 {lab=yd}
N 80 -220 80 -190 {lab=yd}
N 0 -220 80 -220 {lab=yd}
N 0 -220 0 -160 {lab=yd}
C {lab_pin.sym} 200 -220 0 1 {name=l9 lab=yd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -160 0 1 {name=MLD l=3u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {threshold 0.6 of the tail: about 15 mV at fb} 180 -60 0 0 0.2 0.2 {}
N 240 -160 270 -160 {lab=ncas}
C {lab_pin.sym} 270 -160 0 1 {name=l10 lab=ncas}
N 200 -160 170 -160 {lab=gnd}
C {lab_pin.sym} 170 -160 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 200 -130 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -160 0 0 {name=MDD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {takes the excess only} 40 -120 0 0 0.2 0.2 {}
N 40 -160 0 -160 {lab=yd}
N 0 -160 -40 -160 {lab=yd}
N 80 -160 110 -160 {lab=gnd}
C {lab_pin.sym} 110 -160 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 80 -130 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -160 0 1 {name=MDV l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x3 into the PMOS diode} -200 -120 0 0 0.2 0.2 {}
N -80 -160 -110 -160 {lab=gnd}
C {lab_pin.sym} -110 -160 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} -80 -130 0 0 {name=l16 lab=gnd}
N -80 -190 -80 -290 {lab=pd}
N -80 -290 -80 -300 {lab=pd}
N 0 -330 0 -290 {lab=pd}
N -80 -290 0 -290 {lab=pd}
C {lab_pin.sym} -80 -290 0 0 {name=l19 lab=pd}
T {DROOP PUSH} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -330 0 1 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -360 0 0 {name=l17 lab=vin}
N -80 -330 -110 -330 {lab=vin}
C {lab_pin.sym} -110 -330 0 0 {name=l18 lab=vin}
N -40 -330 0 -330 {lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -450 0 0 {name=MPV l=0.5u w=5.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x2.65: total x8 into voe, the fast step across RZ; more rings through the FVF} 100 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -480 0 1 {name=l20 lab=vin}
N 80 -450 110 -450 {lab=vin}
C {lab_pin.sym} 110 -450 0 1 {name=l21 lab=vin}
N 40 -450 20 -450 {lab=pd}
C {lab_pin.sym} 20 -450 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 80 -420 0 1 {name=l23 lab=voe}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -600 0 0 {name=MPZ l=0.5u w=13.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x6.7: total x20 into z, which charges CZ} 100 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -630 0 1 {name=l24 lab=vin}
N 80 -600 110 -600 {lab=vin}
C {lab_pin.sym} 110 -600 0 1 {name=l25 lab=vin}
N 40 -600 20 -600 {lab=pd}
C {lab_pin.sym} 20 -600 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 80 -570 0 1 {name=l27 lab=z}
T {OVERSHOOT PULL} 460 -100 0 0 0.3 0.3 {}
N 440 -250 440 -220 {lab=yo}
N 440 -220 440 -190 {lab=yo}
N 440 -220 560 -220 {lab=yo}
N 560 -220 560 -190 {lab=yo}
N 560 -220 630 -220 {lab=yo}
N 630 -220 630 -160 {lab=yo}
C {lab_pin.sym} 440 -220 0 0 {name=l28 lab=yo}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -160 0 0 {name=MLO l=3u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {threshold 0.7 of the tail: about 29 mV at fb} 380 -60 0 0 0.2 0.2 {}
N 400 -160 370 -160 {lab=ncas}
C {lab_pin.sym} 370 -160 0 0 {name=l29 lab=ncas}
N 440 -160 470 -160 {lab=gnd}
C {lab_pin.sym} 470 -160 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 440 -130 0 1 {name=l31 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -160 0 1 {name=MDO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 -160 630 -160 {lab=yo}
N 630 -160 660 -160 {lab=yo}
N 560 -160 530 -160 {lab=gnd}
C {lab_pin.sym} 530 -160 0 0 {name=l32 lab=gnd}
C {lab_pin.sym} 560 -130 0 0 {name=l33 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -160 0 0 {name=MOO l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x10 out of voe} 720 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -160 0 0 {name=MOZ l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x20 out of z, which discharges CZ} 880 -120 0 0 0.2 0.2 {}
N 660 -160 660 -100 {lab=yo}
N 660 -100 800 -100 {lab=yo}
N 800 -100 800 -160 {lab=yo}
N 800 -160 820 -160 {lab=yo}
C {lab_pin.sym} 860 -190 0 1 {name=l37 lab=z}
N 860 -160 890 -160 {lab=gnd}
C {lab_pin.sym} 890 -160 0 1 {name=l38 lab=gnd}
C {lab_pin.sym} 860 -130 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 700 -190 0 1 {name=l34 lab=voe}
N 700 -160 730 -160 {lab=gnd}
C {lab_pin.sym} 730 -160 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 700 -130 0 1 {name=l36 lab=gnd}
T {WIRE LOADS} -200 0 0 0 0.3 0.3 {}
T {from the core's extraction: each net's total wiring capacitance, the share to VIN where it passes 10 fF} -200 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 120 0 0 {name=CW1 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} -200 90 0 0 {name=lw1 lab=btail}
C {lab_pin.sym} -200 150 0 0 {name=lw2 lab=vin}
C {sg13g2_pr/cap_cpara.sym} -120 120 0 0 {name=CW2 model=cparasitic C=53f spiceprefix=X}
C {lab_pin.sym} -120 90 0 0 {name=lw3 lab=btail}
C {lab_pin.sym} -120 150 0 0 {name=lw4 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -40 120 0 0 {name=CW3 model=cparasitic C=46f spiceprefix=X}
C {lab_pin.sym} -40 90 0 0 {name=lw5 lab=yo}
C {lab_pin.sym} -40 150 0 0 {name=lw6 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 40 120 0 0 {name=CW4 model=cparasitic C=38f spiceprefix=X}
C {lab_pin.sym} 40 90 0 0 {name=lw7 lab=yd}
C {lab_pin.sym} 40 150 0 0 {name=lw8 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 120 120 0 0 {name=CW5 model=cparasitic C=33f spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=lw9 lab=pd}
C {lab_pin.sym} 120 150 0 0 {name=lw10 lab=gnd}

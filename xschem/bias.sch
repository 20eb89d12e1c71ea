v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -620 0 0 0.4 0.4 {}
T {Beta multiplier on RS with a start-up branch that turns off once nb is up.
Every pbias copy is a 32/4 um unit, so the mirrors keep headroom at ss, 105 C, 1.5 V.} 0 -580 0 0 0.25 0.25 {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 -470 0 0 {name=p2 lab=gnd}
C {opin.sym} 0 -440 0 0 {name=p3 lab=pbias}
C {opin.sym} 0 -410 0 0 {name=p4 lab=ncas}
C {opin.sym} 0 -380 0 0 {name=p5 lab=vb1}
T {BETA MULTIPLIER} 160 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 1 {name=MP1 l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode side; wide for low overdrive, L = 4 um for matching} 20 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP2 l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MP1} 440 -450 0 0 0.2 0.2 {}
N 180 -460 300 -460 {lab=vin}
N 300 -460 420 -460 {lab=vin}
N 180 -460 180 -430 {lab=vin}
N 420 -460 420 -430 {lab=vin}
C {lab_pin.sym} 300 -460 0 0 {name=l1 lab=vin}
N 180 -400 150 -400 {lab=vin}
C {lab_pin.sym} 150 -400 0 0 {name=l2 lab=vin}
N 420 -400 450 -400 {lab=vin}
C {lab_pin.sym} 450 -400 0 1 {name=l3 lab=vin}
N 220 -400 300 -400 {lab=pbias}
N 300 -400 380 -400 {lab=pbias}
C {lab_pin.sym} 300 -400 0 0 {name=l4 lab=pbias}
N 180 -370 180 -320 {lab=pbias}
N 180 -320 180 -270 {lab=pbias}
C {lab_pin.sym} 180 -320 0 0 {name=l5 lab=pbias}
N 420 -370 420 -270 {lab=nb}
C {lab_pin.sym} 420 -270 0 1 {name=l6 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -240 0 1 {name=MN2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four units of MN1 (K = 4), dVGS across RS} 20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -240 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit NMOS, moderate inversion at 2.6 uA} 440 -200 0 0 0.2 0.2 {}
N 220 -240 300 -240 {lab=nb}
N 300 -240 380 -240 {lab=nb}
C {lab_pin.sym} 300 -240 0 0 {name=l7 lab=nb}
N 180 -240 150 -240 {lab=gnd}
C {lab_pin.sym} 150 -240 0 0 {name=l8 lab=gnd}
N 420 -240 450 -240 {lab=gnd}
C {lab_pin.sym} 450 -240 0 1 {name=l9 lab=gnd}
N 180 -210 180 -180 {lab=rs}
C {lab_pin.sym} 180 -180 0 0 {name=l10 lab=rs}
C {sg13g2_pr/rppd.sym} 180 -150 0 0 {name=RS w=1u l=90u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {23.5 kOhm: 2.6 uA from nVt ln4 plus moderate inversion} 200 -160 0 0 0.2 0.2 {}
N 180 -120 180 -80 {lab=gnd}
N 180 -80 300 -80 {lab=gnd}
N 300 -80 420 -80 {lab=gnd}
N 420 -210 420 -80 {lab=gnd}
C {lab_pin.sym} 300 -80 0 0 {name=l11 lab=gnd}
T {START-UP} 560 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trickle under 1 uA} 640 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -430 0 1 {name=l12 lab=vin}
N 620 -400 650 -400 {lab=vin}
C {lab_pin.sym} 650 -400 0 1 {name=l13 lab=vin}
N 580 -400 560 -400 {lab=gnd}
C {lab_pin.sym} 560 -400 0 0 {name=l14 lab=gnd}
N 620 -370 620 -320 {lab=x}
N 620 -320 620 -270 {lab=x}
N 620 -320 700 -320 {lab=x}
C {lab_pin.sym} 700 -320 0 1 {name=l15 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -240 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls x low once the multiplier runs} 640 -200 0 0 0.2 0.2 {}
N 580 -240 560 -240 {lab=nb}
C {lab_pin.sym} 560 -240 0 0 {name=l16 lab=nb}
N 620 -240 650 -240 {lab=gnd}
C {lab_pin.sym} 650 -240 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 620 -210 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -120 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {injector, off with VGS near -0.6 V} 800 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -150 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} 740 -120 0 0 {name=l20 lab=x}
C {lab_pin.sym} 780 -90 0 1 {name=l21 lab=nb}
N 780 -120 810 -120 {lab=gnd}
C {lab_pin.sym} 810 -120 0 1 {name=l22 lab=gnd}
T {CASCODE REFERENCE} 960 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP3 l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit copy, 2.6 uA} 1040 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -430 0 1 {name=l23 lab=vin}
N 1020 -400 1050 -400 {lab=vin}
C {lab_pin.sym} 1050 -400 0 1 {name=l24 lab=vin}
N 980 -400 960 -400 {lab=pbias}
C {lab_pin.sym} 960 -400 0 0 {name=l25 lab=pbias}
N 1020 -370 1020 -300 {lab=ncas}
N 1020 -300 1020 -270 {lab=ncas}
N 980 -300 1020 -300 {lab=ncas}
N 960 -300 980 -300 {lab=ncas}
N 960 -300 960 -240 {lab=ncas}
C {lab_pin.sym} 1020 -300 0 1 {name=l26 lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=MNC l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak W/L: ncas near 1.0 V} 1040 -200 0 0 0.2 0.2 {}
N 960 -240 980 -240 {lab=ncas}
N 1020 -240 1050 -240 {lab=gnd}
C {lab_pin.sym} 1050 -240 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1020 -210 0 1 {name=l28 lab=gnd}
T {FOLLOWER BIAS} 1260 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MP4 l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit copy; low overdrive keeps it saturated at 1.5 V, 105 C} 1340 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -430 0 1 {name=l29 lab=vin}
N 1320 -400 1350 -400 {lab=vin}
C {lab_pin.sym} 1350 -400 0 1 {name=l30 lab=vin}
N 1280 -400 1260 -400 {lab=pbias}
C {lab_pin.sym} 1260 -400 0 0 {name=l31 lab=pbias}
N 1320 -370 1320 -300 {lab=vb1}
N 1320 -300 1320 -270 {lab=vb1}
N 1260 -300 1320 -300 {lab=vb1}
N 1260 -300 1260 -240 {lab=vb1}
N 1260 -240 1280 -240 {lab=vb1}
C {lab_pin.sym} 1320 -300 0 1 {name=l32 lab=vb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -240 0 0 {name=MNV l=1u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M1 replica, at M1's current density} 1340 -200 0 0 0.2 0.2 {}
N 1320 -240 1350 -240 {lab=gnd}
C {lab_pin.sym} 1350 -240 0 1 {name=l33 lab=gnd}
N 1320 -210 1320 -180 {lab=vr}
C {sg13g2_pr/rppd.sym} 1320 -150 0 0 {name=RV w=0.5u l=260u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {135 kOhm: raises node S to 0.27 V at slow_cold} 1340 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -180 0 1 {name=l34 lab=vr}
C {lab_pin.sym} 1320 -120 0 1 {name=l35 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 -150 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {pbias runs to the core} 20 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -180 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 100 -120 0 0 {name=l37 lab=gnd}

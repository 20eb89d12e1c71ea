v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BUFFER} -320 -620 0 0 0.4 0.4 {}
T {RZ-CZ at the input makes the dominant pole and the zero near 1 MHz. The transconductor pulls current
out of node S (fvf_b), M2 supplies it and the pass device mirrors M2. The cascode MC holds M2's drain
near VOUT so that M2's ripple matches the pass device's. fvf_a and fvf_b are the two sides of the FVF loop.} -320 -580 0 0 0.25 0.25 {}
C {iopin.sym} -320 -480 0 0 {name=p1 lab=vin}
C {iopin.sym} -320 -450 0 0 {name=p2 lab=gnd}
C {ipin.sym} -320 -420 0 0 {name=p3 lab=in}
C {iopin.sym} -320 -390 0 0 {name=p4 lab=gate}
C {ipin.sym} -320 -360 0 0 {name=p5 lab=vb1}
C {ipin.sym} -320 -330 0 0 {name=p6 lab=pbias}
C {ipin.sym} -320 -300 0 0 {name=p7 lab=ncas}
C {ipin.sym} -320 -270 0 0 {name=p8 lab=vout}
C {iopin.sym} -320 -240 0 0 {name=p9 lab=fvf_a}
C {iopin.sym} -320 -210 0 0 {name=p10 lab=fvf_b}
C {iopin.sym} -320 -180 0 0 {name=p11 lab=z}
T {INPUT ZERO} 40 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=in}
N 40 0 100 0 {lab=in}
N 100 0 260 0 {lab=in}
N 100 0 100 30 {lab=in}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=RZ w=2u l=20u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2.6 kOhm: zero near 1 MHz, below every crossing} 120 50 0 0 0.2 0.2 {}
N 100 90 100 130 {lab=z}
N 100 130 160 130 {lab=z}
N 160 130 220 130 {lab=z}
N 220 130 280 130 {lab=z}
N 280 130 340 130 {lab=z}
N 340 130 400 130 {lab=z}
N 400 130 460 130 {lab=z}
N 460 130 520 130 {lab=z}
N 520 130 580 130 {lab=z}
N 580 130 640 130 {lab=z}
N 640 130 700 130 {lab=z}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=z}
C {sg13g2_pr/cap_cmim.sym} 160 160 0 0 {name=CZ1 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 160 0 0 {name=CZ2 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 160 0 0 {name=CZ3 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 160 0 0 {name=CZ4 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 160 0 0 {name=CZ5 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 160 0 0 {name=CZ6 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 160 0 0 {name=CZ7 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 160 0 0 {name=CZ8 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 160 0 0 {name=CZ9 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 160 0 0 {name=CZ10 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
T {CZ, 70 pF as ten equal 7 pF units, each under the 5,625 um2 of one MIM device} 160 230 0 0 0.2 0.2 {}
N 160 190 220 190 {lab=gnd}
N 220 190 280 190 {lab=gnd}
N 280 190 340 190 {lab=gnd}
N 340 190 400 190 {lab=gnd}
N 400 190 460 190 {lab=gnd}
N 460 190 520 190 {lab=gnd}
N 520 190 580 190 {lab=gnd}
N 580 190 640 190 {lab=gnd}
N 640 190 700 190 {lab=gnd}
C {lab_pin.sym} 700 190 0 1 {name=l3 lab=gnd}
T {TRANSCONDUCTOR AND FOLLOWER} 340 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=MGM l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 mA at 10 mA load, saturated through S} 320 10 0 0 0.2 0.2 {}
N 300 0 330 0 {lab=gnd}
C {lab_pin.sym} 330 0 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=gnd}
N 300 -30 300 -75 {lab=fvf_b}
N 300 -75 300 -120 {lab=fvf_b}
N 300 -75 360 -75 {lab=fvf_b}
C {lab_pin.sym} 360 -75 0 1 {name=l6 lab=fvf_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -150 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {FVF follower; wide for a low VGS} 320 -140 0 0 0.2 0.2 {}
N 260 -150 240 -150 {lab=vb1}
C {lab_pin.sym} 240 -150 0 0 {name=l7 lab=vb1}
N 300 -150 330 -150 {lab=gnd}
C {lab_pin.sym} 330 -150 0 1 {name=l8 lab=gnd}
N 300 -180 300 -260 {lab=gate}
T {GATE DRIVE} 60 -520 0 0 0.3 0.3 {}
N 140 -260 300 -260 {lab=gate}
N 300 -260 400 -260 {lab=gate}
N 400 -260 480 -260 {lab=gate}
C {lab_pin.sym} 400 -260 0 0 {name=l9 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -330 0 0 {name=MTOP l=4u w=384u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {I_TOP, twelve bias units: 31 uA} 200 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -360 0 1 {name=l10 lab=vin}
N 300 -330 330 -330 {lab=vin}
C {lab_pin.sym} 330 -330 0 1 {name=l11 lab=vin}
N 260 -330 240 -330 {lab=pbias}
C {lab_pin.sym} 240 -330 0 0 {name=l12 lab=pbias}
N 300 -300 300 -260 {lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -330 0 0 {name=M2 l=0.45u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass replica, one fifth of its width, same L and fingers} 540 -380 0 0 0.2 0.2 {}
N 480 -330 480 -260 {lab=gate}
N 520 -330 550 -330 {lab=vin}
C {lab_pin.sym} 550 -330 0 1 {name=l13 lab=vin}
N 520 -390 520 -360 {lab=m2s}
C {sg13g2_pr/rppd.sym} 520 -420 0 0 {name=R2 w=10u l=12u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {320 Ohm: expansive mirror at heavy load} 540 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -450 0 1 {name=l14 lab=vin}
C {lab_pin.sym} 520 -390 0 1 {name=l15 lab=m2s}
N 520 -300 520 -265 {lab=m2d}
N 520 -265 520 -230 {lab=m2d}
C {lab_pin.sym} 520 -265 0 1 {name=l16 lab=m2d}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MC l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, bulk on source; holds M2's drain near VOUT} 540 -190 0 0 0.2 0.2 {}
N 520 -200 550 -200 {lab=m2d}
C {lab_pin.sym} 550 -200 0 1 {name=l17 lab=m2d}
N 480 -200 460 -200 {lab=cg}
C {lab_pin.sym} 460 -200 0 0 {name=l18 lab=cg}
N 520 -170 520 -120 {lab=fvf_a}
C {lab_pin.sym} 520 -120 0 1 {name=l19 lab=fvf_a}
T {CASCODE GATE} 660 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -330 0 0 {name=MCD l=0.45u w=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode from VOUT, one VSG below it} 740 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -360 0 1 {name=l20 lab=vout}
N 720 -330 750 -330 {lab=vout}
C {lab_pin.sym} 750 -330 0 1 {name=l21 lab=vout}
N 720 -300 720 -265 {lab=cg}
N 720 -265 720 -230 {lab=cg}
N 660 -265 720 -265 {lab=cg}
N 660 -330 660 -265 {lab=cg}
N 660 -330 680 -330 {lab=cg}
C {lab_pin.sym} 720 -265 0 1 {name=l22 lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=MCS l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2.6 uA from ncas} 740 -190 0 0 0.2 0.2 {}
N 680 -200 660 -200 {lab=ncas}
C {lab_pin.sym} 660 -200 0 0 {name=l23 lab=ncas}
N 720 -200 750 -200 {lab=gnd}
C {lab_pin.sym} 750 -200 0 1 {name=l24 lab=gnd}
C {lab_pin.sym} 720 -170 0 1 {name=l25 lab=gnd}
T {PULL-UP} -160 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -330 0 0 {name=MPU l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {class-AB pull-up, 70 to 160 uA over the corners with the gate at 0.6 V, two to five times I_TOP.
7 um and wider lift the gate fast enough to sustain a limit cycle after start-up at 1 to 2 mA} 20 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -360 0 1 {name=l26 lab=vin}
N 140 -330 170 -330 {lab=vin}
C {lab_pin.sym} 170 -330 0 1 {name=l27 lab=vin}
N 100 -330 80 -330 {lab=pu}
C {lab_pin.sym} 80 -330 0 0 {name=l28 lab=pu}
N 140 -300 140 -260 {lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -330 0 0 {name=MPL l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias unit, holds the pull-up off at rest} -220 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -360 0 1 {name=l29 lab=vin}
N -80 -330 -50 -330 {lab=vin}
C {lab_pin.sym} -50 -330 0 1 {name=l30 lab=vin}
N -120 -330 -140 -330 {lab=pbias}
C {lab_pin.sym} -140 -330 0 0 {name=l31 lab=pbias}
N -80 -300 -80 -265 {lab=pu}
N -80 -265 -80 -230 {lab=pu}
C {lab_pin.sym} -80 -265 0 1 {name=l32 lab=pu}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=MD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses S rising when M1 cuts off} -220 -150 0 0 0.2 0.2 {}
N -120 -200 -140 -200 {lab=fvf_b}
C {lab_pin.sym} -140 -200 0 0 {name=l33 lab=fvf_b}
N -80 -200 -50 -200 {lab=gnd}
C {lab_pin.sym} -50 -200 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} -80 -170 0 1 {name=l35 lab=gnd}
T {WIRE LOADS} -320 280 0 0 0.3 0.3 {}
T {from the core's extraction: each net's total wiring capacitance, the share to VIN where it passes 10 fF} -320 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -320 400 0 0 {name=CW1 model=cparasitic C=236f spiceprefix=X}
C {lab_pin.sym} -320 370 0 0 {name=lw1 lab=m2d}
C {lab_pin.sym} -320 430 0 0 {name=lw2 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -240 400 0 0 {name=CW2 model=cparasitic C=187f spiceprefix=X}
C {lab_pin.sym} -240 370 0 0 {name=lw3 lab=m2s}
C {lab_pin.sym} -240 430 0 0 {name=lw4 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -160 400 0 0 {name=CW3 model=cparasitic C=83f spiceprefix=X}
C {lab_pin.sym} -160 370 0 0 {name=lw5 lab=cg}
C {lab_pin.sym} -160 430 0 0 {name=lw6 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -80 400 0 0 {name=CW4 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} -80 370 0 0 {name=lw7 lab=pu}
C {lab_pin.sym} -80 430 0 0 {name=lw8 lab=gnd}

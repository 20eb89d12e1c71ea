v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRIM COMPARATOR} 0 -720 0 0 0.4 0.4 {}
T {Continuous-time, two gain stages from VIN and a gate from VOUT, so out is 0 or VOUT.
out is high when plus is above minus. enable low opens both ground paths and holds out low.
enable_vin low also opens the tail between MT and the pair and parks the tail at ground.} 0 -680 0 0 0.25 0.25 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 -570 0 0 {name=p2 lab=vout}
C {iopin.sym} 0 -540 0 0 {name=p3 lab=gnd}
C {ipin.sym} 0 -510 0 0 {name=p4 lab=plus}
C {ipin.sym} 0 -480 0 0 {name=p5 lab=minus}
C {ipin.sym} 0 -450 0 0 {name=p6 lab=pbias}
C {ipin.sym} 0 -420 0 0 {name=p7 lab=enable}
C {ipin.sym} 0 -390 0 0 {name=p8 lab=enable_vin}
C {opin.sym} 0 -360 0 0 {name=p9 lab=out}
T {INPUT STAGE} 200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -540 0 0 {name=MT l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one 32/4 um bias unit: 2.6 uA tail} 440 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -570 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 380 -540 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 420 -540 0 1 {name=l3 lab=vin}
N 300 -480 420 -480 {lab=tail}
N 420 -480 540 -480 {lab=tail}
N 300 -480 300 -450 {lab=tail}
N 540 -480 540 -450 {lab=tail}
C {lab_pin.sym} 420 -480 0 1 {name=l4 lab=tail}
C {lab_pin.sym} 420 -510 0 1 {name=l68 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -420 0 0 {name=M1 l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion; 320 um2 gives a 0.35 mV pair sigma.
L is halved from 4 um to halve the gate charge
that the tail ramp pushes into VREF at enable} 100 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -420 0 0 {name=l5 lab=plus}
C {lab_pin.sym} 300 -420 0 1 {name=l6 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -420 0 0 {name=M2 l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to M1; to be drawn common centroid (only the core is drawn)} 560 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -420 0 0 {name=l7 lab=minus}
C {lab_pin.sym} 540 -420 0 1 {name=l8 lab=tail}
N 300 -390 300 -300 {lab=d1}
C {lab_pin.sym} 300 -330 0 0 {name=l9 lab=d1}
N 540 -390 540 -300 {lab=o1}
C {lab_pin.sym} 540 -330 0 1 {name=l10 lab=o1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -270 0 0 {name=M3 l=22u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gm/Id near 11, half the pair's, so its
7 mV um sigma reaches the input halved} 60 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -270 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 300 -270 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -270 0 0 {name=M4 l=22u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to M3} 560 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -270 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 540 -270 0 1 {name=l14 lab=gnd}
N 300 -240 300 -200 {lab=sw}
N 300 -200 420 -200 {lab=sw}
N 420 -200 540 -200 {lab=sw}
N 540 -240 540 -200 {lab=sw}
N 420 -200 420 -170 {lab=sw}
C {lab_pin.sym} 420 -200 0 1 {name=l15 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -140 0 0 {name=MS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable switch, under 10 mV drop;
shared by M3 and M4, so it adds no offset} 440 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -140 0 0 {name=l16 lab=enable}
C {lab_pin.sym} 420 -140 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 420 -110 0 1 {name=l18 lab=gnd}
T {GAIN STAGE} 800 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -420 0 0 {name=ML l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {quarter bias unit: 0.65 uA} 940 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -450 0 1 {name=l19 lab=vin}
C {lab_pin.sym} 880 -420 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 920 -420 0 1 {name=l21 lab=vin}
N 920 -390 920 -300 {lab=o2}
C {lab_pin.sym} 920 -340 0 1 {name=l22 lab=o2}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -270 0 0 {name=M6 l=2u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M4 current density, so it trips near the balanced o1;
small gate to keep o1 fast} 940 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -270 0 0 {name=l23 lab=o1}
C {lab_pin.sym} 920 -270 0 1 {name=l24 lab=gnd}
N 920 -240 920 -170 {lab=s2}
C {lab_pin.sym} 920 -200 0 1 {name=l25 lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -140 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable switch} 940 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -140 0 0 {name=l26 lab=enable}
C {lab_pin.sym} 920 -140 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 920 -110 0 1 {name=l28 lab=gnd}
T {OUTPUT GATE (VOUT)} 1240 -620 0 0 0.3 0.3 {}
T {o2 swings to VIN, above VOUT, which keeps these PMOS off in both states} 1240 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -500 0 0 {name=MEP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {enable inverter} 1340 -530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -530 0 1 {name=l29 lab=vout}
C {lab_pin.sym} 1280 -500 0 0 {name=l30 lab=enable}
C {lab_pin.sym} 1320 -500 0 1 {name=l31 lab=vout}
N 1320 -470 1320 -400 {lab=enb}
C {lab_pin.sym} 1320 -440 0 1 {name=l32 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -370 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -370 0 0 {name=l33 lab=enable}
C {lab_pin.sym} 1320 -370 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 1320 -340 0 1 {name=l35 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -500 0 0 {name=MNP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR of o2 and enb} 1600 -530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -530 0 1 {name=l36 lab=vout}
C {lab_pin.sym} 1540 -500 0 0 {name=l37 lab=o2}
C {lab_pin.sym} 1580 -500 0 1 {name=l38 lab=vout}
N 1580 -470 1580 -450 {lab=nx}
C {lab_pin.sym} 1580 -460 0 1 {name=l39 lab=nx}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -420 0 0 {name=MNP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -420 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1580 -420 0 1 {name=l41 lab=vout}
N 1580 -390 1580 -340 {lab=out}
N 1500 -340 1580 -340 {lab=out}
N 1580 -340 1660 -340 {lab=out}
N 1500 -340 1500 -300 {lab=out}
N 1660 -340 1660 -300 {lab=out}
C {lab_pin.sym} 1580 -340 0 1 {name=l42 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -270 0 0 {name=MNN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 0 {name=l43 lab=o2}
C {lab_pin.sym} 1500 -270 0 1 {name=l44 lab=gnd}
C {lab_pin.sym} 1500 -240 0 1 {name=l45 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -270 0 0 {name=MNN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 1660 -270 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 1660 -240 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1760 -300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {out runs to the state machine} 1790 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 -330 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1760 -270 0 0 {name=l50 lab=gnd}
T {TAIL PARKING (VIN)} 200 -40 0 0 0.3 0.3 {}
T {The tail rests at ground, where the pair holds only its depletion charge, and comes up on CT at enable.
The pair's gate charge still follows the tail at about 0.55 pF a side, so the ramp rate sets the VREF step.} 200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 80 0 0 {name=MINP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {enable_vin inverter} 340 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 50 0 1 {name=l51 lab=vin}
C {lab_pin.sym} 280 80 0 0 {name=l52 lab=enable_vin}
C {lab_pin.sym} 320 80 0 1 {name=l53 lab=vin}
N 320 110 320 140 {lab=enbh}
C {lab_pin.sym} 320 125 0 1 {name=l54 lab=enbh}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 170 0 0 {name=MINN l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, and loaded by MCE, so enbh falls in about 0.25 us
and MSP closes gradually onto the parked tail. A fast
close dumps MT's triode charge from mid into the tail.} 340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 170 0 0 {name=l55 lab=enable_vin}
C {lab_pin.sym} 320 170 0 1 {name=l56 lab=gnd}
C {lab_pin.sym} 320 200 0 1 {name=l57 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 80 0 0 {name=MCE l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate capacitor on enbh} 460 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 50 0 1 {name=l69 lab=vin}
C {lab_pin.sym} 480 80 0 0 {name=l70 lab=enbh}
C {lab_pin.sym} 520 80 0 1 {name=l71 lab=vin}
C {lab_pin.sym} 520 110 0 1 {name=l72 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 80 0 0 {name=MSP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail switch, a few mV at 2.6 uA. It sits at MT's drain because
a source switch lets MT's channel form at enable and steps pbias,
which the regulator shares} 740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 50 0 1 {name=l58 lab=mid}
C {lab_pin.sym} 680 80 0 0 {name=l59 lab=enbh}
C {lab_pin.sym} 720 80 0 1 {name=l60 lab=vin}
C {lab_pin.sym} 720 110 0 1 {name=l61 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MTD l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail park; long, so CT discharges near 0.15 V/us
at disable and VREF moves under 5 mV} 740 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 1 {name=l62 lab=tail}
C {lab_pin.sym} 680 200 0 0 {name=l63 lab=enbh}
C {lab_pin.sym} 720 200 0 1 {name=l64 lab=gnd}
C {lab_pin.sym} 720 230 0 1 {name=l65 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1100 130 0 0 {name=CT model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
T {5.4 pF: with MT's current the tail rises near 0.3 V/us,
and VREF moves by 10 kOhm x 0.55 pF x that rate} 1140 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 100 0 0 {name=l66 lab=tail}
C {lab_pin.sym} 1100 160 0 0 {name=l67 lab=gnd}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PASS DEVICE} -160 -200 0 0 0.4 0.4 {}
C {iopin.sym} -160 -140 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -110 0 0 {name=p2 lab=gate}
C {iopin.sym} -160 -80 0 0 {name=p3 lab=vout}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vin}
N 20 -80 20 -30 {lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.45u w=4000u ng=400 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 mm in 10 um fingers: gm/gds above 20 at slow_cold, 10 mA} 60 -60 0 0 0.2 0.2 {}
N 20 0 50 0 {lab=vin}
C {lab_pin.sym} 50 0 0 1 {name=l2 lab=vin}
N -60 0 -20 0 {lab=gate}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=gate}
N 20 30 20 80 {lab=vout}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vout}
C {sg13g2_pr/cap_cpara.sym} -60 60 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
T {gate bus across the array} -40 100 0 0 0.2 0.2 {}
N -60 0 -60 30 {lab=gate}
C {lab_pin.sym} -60 90 0 0 {name=l5 lab=vin}

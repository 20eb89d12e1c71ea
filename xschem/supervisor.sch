v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUPERVISOR} 0 -1000 0 0 0.4 0.4 {}
T {A PMOS pair compares a tap of the VIN divider with VREF. hold is high in lockout: it grounds voe in the core,
and run low holds the pass gate at VIN and keeps the core's reference vref_soft at ground. On release the
reference climbs from 0 V to VREF through RS and CS, so fb and the reference rise together.
Without bias current, or with the pair starved, the weak pulls MLK and MPD leave the output in lockout.} 0 -960 0 0 0.25 0.25 {}
C {iopin.sym} 0 -820 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 -790 0 0 {name=p2 lab=gnd}
C {ipin.sym} 0 -760 0 0 {name=p3 lab=vref}
C {iopin.sym} 0 -730 0 0 {name=p4 lab=gate}
C {opin.sym} 0 -700 0 0 {name=p5 lab=hold}
C {ipin.sym} 0 -670 0 0 {name=p6 lab=pbias}
C {opin.sym} 0 -640 0 0 {name=p7 lab=vref_soft}
T {DIVIDER} 200 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 -700 0 0 {name=RA w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {shorted by MH once released:
about 32 mV of hysteresis} 260 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -730 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 240 -670 0 0 {name=l2 lab=da}
C {sg13g2_pr/rppd.sym} 240 -560 0 0 {name=RB w=0.5u l=1836u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {with RA, 2.894 times RC: release near 1.462 V,
1.1 uA at 1.65 V} 260 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -590 0 0 {name=l3 lab=da}
C {lab_pin.sym} 240 -530 0 0 {name=l4 lab=tap}
C {sg13g2_pr/rppd.sym} 240 -420 0 0 {name=RC w=0.5u l=1000u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {same width as RA and RB, so the ratio
holds over the corners} 260 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -450 0 0 {name=l5 lab=tap}
C {lab_pin.sym} 240 -390 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -700 0 0 {name=MH l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide, so its resistance is
a few percent of RA} 520 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -730 0 1 {name=l7 lab=vin}
C {lab_pin.sym} 460 -700 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 500 -700 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 500 -670 0 1 {name=l10 lab=da}
C {sg13g2_pr/rppd.sym} 240 -280 0 0 {name=RM w=0.5u l=636u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {with the 10 kOhm ahead of VREF, the tap's source
resistance: the tail's kick at bias start-up
reaches both gates alike} 260 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -310 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 240 -250 0 0 {name=l12 lab=vrefg}
T {COMPARATOR} 800 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -740 0 0 {name=MT l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half a bias unit: 1.3 uA} 1000 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -770 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 940 -740 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 980 -740 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 980 -710 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -600 0 0 {name=M1 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, bulk on source for
the lowest VSG; 320 um2 for offset} 640 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -630 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 820 -600 0 0 {name=l18 lab=tap}
C {lab_pin.sym} 860 -600 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 860 -570 0 1 {name=l20 lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -600 0 0 {name=M2 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to M1} 1120 -620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -630 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1060 -600 0 0 {name=l22 lab=vrefg}
C {lab_pin.sym} 1100 -600 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1100 -570 0 1 {name=l24 lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -460 0 0 {name=M4 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to M3} 640 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -490 0 1 {name=l25 lab=o1}
C {lab_pin.sym} 820 -460 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 860 -460 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 860 -430 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -460 0 0 {name=M3 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror diode on the VREF side, so o1 rises
(lockout) while d1 charges at bias start-up;
80 um2 lets it charge in about 1 us} 1120 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -490 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 1060 -460 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 1100 -460 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1100 -430 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -320 0 0 {name=MLK l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {leak into o1, about 4 % of the tail: a starved
pair leaves o1 high, which is lockout} 880 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -350 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 820 -320 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 860 -320 0 1 {name=l35 lab=vin}
C {lab_pin.sym} 860 -290 0 1 {name=l36 lab=o1}
T {DECISION} 1500 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -740 0 0 {name=ML l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {release pull-up, a quarter unit;
it exists only with the bias running} 1600 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -770 0 1 {name=l37 lab=vin}
C {lab_pin.sym} 1540 -740 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1580 -740 0 1 {name=l39 lab=vin}
C {lab_pin.sym} 1580 -710 0 1 {name=l40 lab=o2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -580 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {lockout while o1 is high} 1600 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -610 0 1 {name=l41 lab=o2}
C {lab_pin.sym} 1540 -580 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 1580 -580 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 1580 -550 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -420 0 0 {name=MPD l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak pull to lockout that needs no bias:
0.15 to 0.3 uA, half of ML's current or less} 1600 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -450 0 1 {name=l45 lab=o2}
C {lab_pin.sym} 1540 -420 0 0 {name=l46 lab=vin}
C {lab_pin.sym} 1580 -420 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 1580 -390 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1560 -280 0 0 {name=CO model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {0.1 pF: keeps o2 low while VIN rises from 0 V,
against ML's drain junction to VIN} 1580 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -310 0 0 {name=l49 lab=o2}
C {lab_pin.sym} 1560 -250 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -740 0 0 {name=MI1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold: high in lockout, at VIN even before
the bias starts, since o2 starts at ground} 2100 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 -770 0 1 {name=l51 lab=vin}
C {lab_pin.sym} 2040 -740 0 0 {name=l52 lab=o2}
C {lab_pin.sym} 2080 -740 0 1 {name=l53 lab=vin}
C {lab_pin.sym} 2080 -710 0 1 {name=l54 lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -620 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -650 0 1 {name=l55 lab=hold}
C {lab_pin.sym} 2040 -620 0 0 {name=l56 lab=o2}
C {lab_pin.sym} 2080 -620 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 2080 -590 0 1 {name=l58 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -740 0 0 {name=MI2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {run: high once released} 2400 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -770 0 1 {name=l59 lab=vin}
C {lab_pin.sym} 2340 -740 0 0 {name=l60 lab=hold}
C {lab_pin.sym} 2380 -740 0 1 {name=l61 lab=vin}
C {lab_pin.sym} 2380 -710 0 1 {name=l62 lab=run}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 -620 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -650 0 1 {name=l63 lab=run}
C {lab_pin.sym} 2340 -620 0 0 {name=l64 lab=hold}
C {lab_pin.sym} 2380 -620 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 2380 -590 0 1 {name=l66 lab=gnd}
T {GATE HOLD} 2600 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -740 0 0 {name=MPG l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass gate at VIN in lockout; with voe
grounded it carries only leakage} 2700 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -770 0 1 {name=l67 lab=vin}
C {lab_pin.sym} 2640 -740 0 0 {name=l68 lab=run}
C {lab_pin.sym} 2680 -740 0 1 {name=l69 lab=vin}
C {lab_pin.sym} 2680 -710 0 1 {name=l70 lab=gate}
T {SOFT START} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RS w=0.5u l=1040u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {540 kOhm: with CS, a 1.1 us time constant,
so the output settles about 7 us after release} 860 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 0 {name=l71 lab=vref}
C {lab_pin.sym} 840 30 0 0 {name=l72 lab=rs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 0 0 0 {name=MSE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens in lockout, so VREF carries no current;
on the far side of RS, whose own capacitance
stays charged to VREF} 1180 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 0 1 {name=l73 lab=rs}
C {lab_pin.sym} 1120 0 0 0 {name=l74 lab=run}
C {lab_pin.sym} 1160 0 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 1160 30 0 1 {name=l76 lab=vref_soft}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CS model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
T {2 pF, large beside the error amplifier's gate charge} 1520 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l77 lab=vref_soft}
C {lab_pin.sym} 1500 30 0 0 {name=l78 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MSD l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {discharges CS in lockout; weak, so VREF dips under
1 mV while MSF turns off} 1880 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -30 0 1 {name=l79 lab=vref_soft}
C {lab_pin.sym} 1820 0 0 0 {name=l80 lab=hold}
C {lab_pin.sym} 1860 0 0 1 {name=l81 lab=gnd}
C {lab_pin.sym} 1860 30 0 1 {name=l82 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 200 0 0 {name=MSF l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shorts RS once vramp is up, about 9 us after release,
which takes RS's noise out of the reference} 1180 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 170 0 1 {name=l83 lab=vref}
C {lab_pin.sym} 1120 200 0 0 {name=l84 lab=vramp}
C {lab_pin.sym} 1160 200 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 1160 230 0 1 {name=l86 lab=vref_soft}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 180 0 0 {name=MSS l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {quarter unit into CSS: 0.14 V/us} 1580 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 150 0 1 {name=l87 lab=vin}
C {lab_pin.sym} 1520 180 0 0 {name=l88 lab=pbias}
C {lab_pin.sym} 1560 180 0 1 {name=l89 lab=vin}
C {lab_pin.sym} 1560 210 0 1 {name=l90 lab=vramp}
C {sg13g2_pr/cap_cmim.sym} 1540 340 0 0 {name=CSS model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
T {4.5 pF} 1560 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 310 0 0 {name=l91 lab=vramp}
C {lab_pin.sym} 1540 370 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 200 0 0 {name=MSR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {empties CSS within 0.1 us at lockout} 1880 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 170 0 1 {name=l93 lab=vramp}
C {lab_pin.sym} 1820 200 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 1860 200 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 1860 230 0 1 {name=l96 lab=gnd}
T {WIRE LOADS} 2300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2340 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {hold runs to the core} 2360 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 -30 0 0 {name=l97 lab=hold}
C {lab_pin.sym} 2340 30 0 0 {name=l98 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2340 140 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {vref_soft runs to the core} 2360 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 110 0 0 {name=l99 lab=vref_soft}
C {lab_pin.sym} 2340 170 0 0 {name=l100 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2340 280 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
T {vref runs from the pin} 2360 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 250 0 0 {name=l101 lab=vref}
C {lab_pin.sym} 2340 310 0 0 {name=l102 lab=gnd}

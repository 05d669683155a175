v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
cmfb_sc.sch  -  switched-capacitor common-mode feedback
--------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} 1520 0 0 1 {name=p2 lab=outn}
C {devices/opin.sym} 700 560 0 0 {name=p3 lab=cmc}
C {devices/ipin.sym} 700 -80 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 700 320 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -400 -370 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -400 -340 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -400 -310 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -400 -280 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p11 lab=vss}
T {Refresh capacitors take vcm - vbn in phase 1
and sit across the sense capacitors in phase 2.} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CRP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 0 0 0 170 {}
N 0 230 0 400 {}
N 300 0 300 170 {}
C {devices/lab_wire.sym} 300 0 0 0 {name=l1 lab=rtp}
N 300 230 300 400 {}
C {devices/lab_wire.sym} 300 400 0 0 {name=l2 lab=rbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -20 1 0 {name=MOPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 3 0 {name=MOPP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -20 3 1 {name=MVPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 1 1 {name=MVPP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 0 180 80 {}
N 120 0 120 80 {}
N 150 0 150 25 {}
C {devices/lab_pin.sym} 150 25 3 0 {name=l3 lab=vss}
N 150 80 150 55 {}
C {devices/lab_pin.sym} 150 55 1 0 {name=l4 lab=vdd}
N 420 0 420 80 {}
N 480 0 480 80 {}
N 450 0 450 25 {}
C {devices/lab_pin.sym} 450 25 3 0 {name=l5 lab=vss}
N 450 80 450 55 {}
C {devices/lab_pin.sym} 450 55 1 0 {name=l6 lab=vdd}
N 0 0 120 0 {}
N 180 0 300 0 {}
N 300 0 420 0 {}
N 480 0 600 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 380 1 0 {name=MCP l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 380 3 1 {name=MBP l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 400 120 400 {}
N 180 400 300 400 {}
N 300 400 420 400 {}
N 480 400 600 400 {}
N 150 400 150 425 {}
C {devices/lab_pin.sym} 150 425 1 0 {name=l7 lab=vss}
N 450 400 450 425 {}
C {devices/lab_pin.sym} 450 425 1 0 {name=l8 lab=vss}
N 150 -40 150 -60 {}
C {devices/lab_pin.sym} 150 -60 3 0 {name=l9 lab=p2}
N 150 120 150 140 {}
C {devices/lab_pin.sym} 150 140 1 0 {name=l10 lab=p2b}
N 450 -40 450 -60 {}
C {devices/lab_pin.sym} 450 -60 3 0 {name=l11 lab=p1}
N 450 120 450 140 {}
C {devices/lab_pin.sym} 450 140 1 0 {name=l12 lab=p1b}
N 150 360 150 340 {}
C {devices/lab_pin.sym} 150 340 3 0 {name=l13 lab=p2}
N 450 360 450 340 {}
C {devices/lab_pin.sym} 450 340 3 0 {name=l14 lab=p1}
N 0 400 0 500 {}
N 0 500 700 500 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=CRN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1400 0 1400 170 {}
N 1400 230 1400 400 {}
N 1100 0 1100 170 {}
C {devices/lab_wire.sym} 1100 0 0 0 {name=l15 lab=rtn}
N 1100 230 1100 400 {}
C {devices/lab_wire.sym} 1100 400 0 0 {name=l16 lab=rbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -20 3 1 {name=MONN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 100 1 1 {name=MONP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -20 1 0 {name=MVNN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 100 3 0 {name=MVNP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 0 1220 80 {}
N 1280 0 1280 80 {}
N 1250 0 1250 25 {}
C {devices/lab_pin.sym} 1250 25 3 0 {name=l17 lab=vss}
N 1250 80 1250 55 {}
C {devices/lab_pin.sym} 1250 55 1 0 {name=l18 lab=vdd}
N 980 0 980 80 {}
N 920 0 920 80 {}
N 950 0 950 25 {}
C {devices/lab_pin.sym} 950 25 3 0 {name=l19 lab=vss}
N 950 80 950 55 {}
C {devices/lab_pin.sym} 950 55 1 0 {name=l20 lab=vdd}
N 1400 0 1280 0 {}
N 1220 0 1100 0 {}
N 1100 0 980 0 {}
N 920 0 800 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 380 3 1 {name=MCN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 380 1 0 {name=MBN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 400 1280 400 {}
N 1220 400 1100 400 {}
N 1100 400 980 400 {}
N 920 400 800 400 {}
N 1250 400 1250 425 {}
C {devices/lab_pin.sym} 1250 425 1 0 {name=l21 lab=vss}
N 950 400 950 425 {}
C {devices/lab_pin.sym} 950 425 1 0 {name=l22 lab=vss}
N 1250 -40 1250 -60 {}
C {devices/lab_pin.sym} 1250 -60 3 0 {name=l23 lab=p2}
N 1250 120 1250 140 {}
C {devices/lab_pin.sym} 1250 140 1 0 {name=l24 lab=p2b}
N 950 -40 950 -60 {}
C {devices/lab_pin.sym} 950 -60 3 0 {name=l25 lab=p1}
N 950 120 950 140 {}
C {devices/lab_pin.sym} 950 140 1 0 {name=l26 lab=p1b}
N 1250 360 1250 340 {}
C {devices/lab_pin.sym} 1250 340 3 0 {name=l27 lab=p2}
N 950 360 950 340 {}
C {devices/lab_pin.sym} 950 340 3 0 {name=l28 lab=p1}
N 1400 400 1400 500 {}
N 1400 500 700 500 {}
N -120 0 0 0 {}
N 1400 0 1520 0 {}
N 600 0 700 0 {}
N 700 0 800 0 {}
N 700 0 700 -80 {}
N 600 400 700 400 {}
N 700 400 800 400 {}
N 700 400 700 320 {}
N 700 500 700 560 {}
T {sense, 150 fF: small output load,
the cmc gates add 1 pF} 20 150 0 0 0.2 0.2 {}
T {as CSP} 1300 150 0 0 0.2 0.2 {}
T {refresh, 150 fF, equal to CSP:
halves the charge error each clock} 320 150 0 0 0.2 0.2 {}
T {as CRP} 1020 150 0 0 0.2 0.2 {}
T {TG 1/0.2 and 2/0.2:
vcm at 0.54 V needs both} 400 -150 0 0 0.2 0.2 {}
T {as MVPN} 920 -150 0 0 0.2 0.2 {}
T {TG: outputs swing 0.36 V
to 0.72 V at ss_cold} 100 -150 0 0 0.2 0.2 {}
T {as MOPN} 1220 -150 0 0 0.2 0.2 {}
T {NMOS only: vbn at 0.39 V leaves
0.7 V of drive at ss_cold} 420 270 0 0 0.2 0.2 {}
T {as MBP} 920 290 0 0 0.2 0.2 {}
T {NMOS only: cmc sits at vbn} 100 290 0 0 0.2 0.2 {}
T {as MCP} 1220 290 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
cmfb_sc.sch  -  switched-capacitor common-mode feedback
--------------------------------------------------------} -600 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -640 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -600 -610 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -600 -580 0 0 {name=p3 lab=cmc}
C {devices/ipin.sym} -600 -550 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -600 -490 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -600 -460 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -600 -430 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -600 -400 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -600 -370 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p11 lab=vss}
T {Refresh capacitors take vcm - vbn in phase 1 and sit across the
sense capacitors in phase 2.} -600 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=cmc}
T {sense, 150 fF: small output load; the cmc gates add 1 pF} 70 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=cmc}
T {as CSP} 490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CRP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l5 lab=rtp}
C {devices/lab_pin.sym} 840 30 0 1 {name=l6 lab=rbp}
T {refresh, 150 fF, equal to CSP: halves the charge error each clock} 910 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CRN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l7 lab=rtn}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l8 lab=rbn}
T {as CRP} 1330 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MVPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 lab=rtp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
T {transmission gate 1/0.2 and 2/0.2: vcm at 0.54 V needs both} 70 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MVPP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 400 220 0 0 {name=l14 lab=p1b}
C {devices/lab_pin.sym} 440 250 0 1 {name=l15 lab=rtp}
C {devices/lab_pin.sym} 440 220 0 1 {name=l16 lab=vdd}
T {as MVPN} 490 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MBP l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l17 lab=rbp}
C {devices/lab_pin.sym} 820 220 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 860 250 0 1 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 860 220 0 1 {name=l20 lab=vss}
T {NMOS only: vbn at 0.39 V leaves 0.7 V of drive at ss_cold} 910 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MOPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l21 lab=rtp}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l22 lab=p2}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l23 lab=outp}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l24 lab=vss}
T {transmission gate: outputs swing 0.36 V to 0.72 V at ss_cold} 1330 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MOPP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l26 lab=p2b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 lab=rtp}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 lab=vdd}
T {as MOPN} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MCP l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l29 lab=rbp}
C {devices/lab_pin.sym} 400 440 0 0 {name=l30 lab=p2}
C {devices/lab_pin.sym} 440 470 0 1 {name=l31 lab=cmc}
C {devices/lab_pin.sym} 440 440 0 1 {name=l32 lab=vss}
T {NMOS only: cmc sits at vbn} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MVNN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 1 {name=l33 lab=rtn}
C {devices/lab_pin.sym} 820 440 0 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 860 470 0 1 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 860 440 0 1 {name=l36 lab=vss}
T {as MVPN} 910 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=MVNP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l37 lab=vcm}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l38 lab=p1b}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l39 lab=rtn}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l40 lab=vdd}
T {as MVPN} 1330 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MBN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 lab=rbn}
C {devices/lab_pin.sym} -20 660 0 0 {name=l42 lab=p1}
C {devices/lab_pin.sym} 20 690 0 1 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 20 660 0 1 {name=l44 lab=vss}
T {as MBP} 70 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MONN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l45 lab=rtn}
C {devices/lab_pin.sym} 400 660 0 0 {name=l46 lab=p2}
C {devices/lab_pin.sym} 440 690 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 440 660 0 1 {name=l48 lab=vss}
T {as MOPN} 490 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MONP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 820 660 0 0 {name=l50 lab=p2b}
C {devices/lab_pin.sym} 860 690 0 1 {name=l51 lab=rtn}
C {devices/lab_pin.sym} 860 660 0 1 {name=l52 lab=vdd}
T {as MOPN} 910 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MCN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l53 lab=rbn}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l54 lab=p2}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l55 lab=cmc}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l56 lab=vss}
T {as MCP} 1330 610 0 0 0.2 0.2 {}

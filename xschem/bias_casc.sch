v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias_casc.sch  -  cascode bias and input common mode
--------------------------------------------------------} -600 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -640 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -600 -610 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -600 -580 0 0 {name=p3 lab=vbpc}
C {devices/opin.sym} -600 -550 0 0 {name=p4 lab=vbnc}
C {devices/opin.sym} -600 -520 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -600 -490 0 0 {name=p6 lab=vcmi}
C {devices/iopin.sym} -600 -460 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -430 0 0 {name=p8 lab=vss}
T {vcmi is one input-device Vgs and the RD drop below vdd, so every tail
keeps RD x 2.5 uA across it. A follower drives vcmi because the
switched sampling capacitors load it; from the RD branch alone it
settled with a 2 us time constant.} -600 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, 4 units of 3/2 for iref} 70 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNA l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {1 unit: 2.5 uA sets vbp} 490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPA l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=pa}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {unit of the tail and top sources, 6/1} 910 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPCA l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=pa}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {cascode replica, 4.5/0.5: top-source drain at vdd - 0.19 V} 1330 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RB w=0.5u l=128u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 250 0 1 {name=l18 lab=rb}
T {rppd 0.5/128: 0.19 V of top-source headroom} 70 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MPDB l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l19 lab=rb}
C {devices/lab_pin.sym} 400 220 0 0 {name=l20 lab=vbpc}
C {devices/lab_pin.sym} 440 250 0 1 {name=l21 lab=vbpc}
C {devices/lab_pin.sym} 440 220 0 1 {name=l22 lab=vdd}
T {cascode replica diode, 4.5/0.5} 490 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MNB l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l23 lab=vbpc}
C {devices/lab_pin.sym} 820 220 0 0 {name=l24 lab=iref}
C {devices/lab_pin.sym} 860 250 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 860 220 0 1 {name=l26 lab=vss}
T {1 unit} 910 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MPC l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l29 lab=pc}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l30 lab=vdd}
T {1 unit} 1330 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPCC l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l31 lab=pc}
C {devices/lab_pin.sym} -20 440 0 0 {name=l32 lab=vbpc}
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 lab=gcas}
C {devices/lab_pin.sym} 20 440 0 1 {name=l34 lab=vdd}
T {cascode, 4.5/0.5} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MDC l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l35 lab=gcas}
C {devices/lab_pin.sym} 400 440 0 0 {name=l36 lab=gcas}
C {devices/lab_pin.sym} 440 470 0 1 {name=l37 lab=vbnc}
C {devices/lab_pin.sym} 440 440 0 1 {name=l38 lab=vss}
T {NMOS cascode replica, 3/1: its source is vbnc} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 440 0 0 {name=RC w=0.5u l=124u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 410 0 1 {name=l39 lab=vbnc}
C {devices/lab_pin.sym} 840 470 0 1 {name=l40 lab=vss}
T {rppd 0.5/124: vbnc near 0.2 V at every corner} 910 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=MTE l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l43 lab=xe}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l44 lab=vdd}
T {tail replica, 1 unit at the tail density} 1330 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MIE l=0.5u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l45 lab=xe}
C {devices/lab_pin.sym} -20 660 0 0 {name=l46 lab=vcmi}
C {devices/lab_pin.sym} 20 690 0 1 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 20 660 0 1 {name=l48 lab=xe}
T {input replica, one 10.5/0.5 finger at the pair density} 70 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MCE l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 400 660 0 0 {name=l50 lab=gcas}
C {devices/lab_pin.sym} 440 690 0 1 {name=l51 lab=ye}
C {devices/lab_pin.sym} 440 660 0 1 {name=l52 lab=vss}
T {cascode replica on gcas: sink drain at vbnc} 490 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MSE l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l53 lab=ye}
C {devices/lab_pin.sym} 820 660 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 860 690 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 860 660 0 1 {name=l56 lab=vss}
T {sink replica, 1 unit: vbn carries the tail replica current} 910 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 660 0 0 {name=RD w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l58 lab=hd}
T {rppd 0.5/192: 0.23 V to 0.28 V of tail headroom} 1330 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MIRD l=0.5u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l59 lab=hd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l60 lab=vci}
C {devices/lab_pin.sym} 20 910 0 1 {name=l61 lab=vci}
C {devices/lab_pin.sym} 20 880 0 1 {name=l62 lab=hd}
T {input replica diode, one finger} 70 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MND l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 1 {name=l63 lab=vci}
C {devices/lab_pin.sym} 400 880 0 0 {name=l64 lab=iref}
C {devices/lab_pin.sym} 440 910 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 440 880 0 1 {name=l66 lab=vss}
T {2 units: the replica and the level shift} 490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MPF l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 820 880 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 860 910 0 1 {name=l69 lab=pf}
C {devices/lab_pin.sym} 860 880 0 1 {name=l70 lab=vdd}
T {1 unit} 910 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=MPCF l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l71 lab=pf}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l72 lab=vbpc}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l73 lab=vgf}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l74 lab=vdd}
T {cascode, 4.5/0.5} 1330 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MLS l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 lab=vgf}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l76 lab=vgf}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l77 lab=vci}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l78 lab=vss}
T {level shift, 1 unit at the follower density} 70 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MF l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l80 lab=vgf}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l81 lab=vcmi}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l82 lab=vss}
T {vcmi follower, 4 units: about 5 kohm out} 490 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MNF l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l83 lab=vcmi}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l84 lab=iref}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l86 lab=vss}
T {follower sink, 4 units} 910 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1100 0 0 {name=CD0 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l87 lab=vcmi}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l88 lab=vss}
T {decoupling, 1.5 pF} 1330 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=CD1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l89 lab=vcmi}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l90 lab=vss}
T {decoupling, 1.5 pF} 70 1270 0 0 0.2 0.2 {}

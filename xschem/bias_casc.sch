v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias_casc.sch  -  cascode bias and input common mode
--------------------------------------------------------} -200 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 120 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 340 60 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 600 60 0 0 {name=p3 lab=vbpc}
C {devices/opin.sym} 2680 150 0 0 {name=p4 lab=vbnc}
C {devices/opin.sym} 1120 0 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 2380 60 0 0 {name=p6 lab=vcmi}
C {devices/iopin.sym} -100 -320 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -100 320 0 1 {name=p8 lab=vss}
T {vcmi is one input-device Vgs and the RD drop below vdd, so every tail
keeps RD x 2.5 uA across it. A follower drives vcmi because the
switched sampling capacitors load it. From the RD branch alone it
settled with a 2 us time constant.} -200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 225 0 0 {name=MN0 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 225 40 225 {}
C {devices/lab_pin.sym} 40 225 0 1 {name=l1 lab=vss}
T {reference diode,
4 units of 3/2 for iref} 45 185 0 0 0.15 0.15 {}
N 20 195 20 150 {}
N 20 150 20 120 {}
N 20 120 -100 120 {}
N -20 225 -40 225 {}
N -40 225 -40 150 {}
N -40 150 20 150 {}
N 20 255 20 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -225 0 0 {name=MPA l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 -225 210 -225 {}
C {devices/lab_pin.sym} 210 -225 0 0 {name=l2 lab=vbp}
N 280 -225 300 -225 {}
C {devices/lab_pin.sym} 300 -225 0 1 {name=l3 lab=vdd}
T {unit of the tail and
top sources, 6/1} 305 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -75 0 0 {name=MPCA l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 -75 210 -75 {}
C {devices/lab_pin.sym} 210 -75 0 0 {name=l4 lab=vbpc}
N 280 -75 300 -75 {}
C {devices/lab_pin.sym} 300 -75 0 1 {name=l5 lab=vdd}
T {cascode replica 4.5/0.5:
drain above at vdd - 0.19 V} 305 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 225 0 0 {name=MNA l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 225 210 225 {}
C {devices/lab_pin.sym} 210 225 0 0 {name=l6 lab=iref}
N 280 225 300 225 {}
C {devices/lab_pin.sym} 300 225 0 1 {name=l7 lab=vss}
T {1 unit: 2.5 uA
sets vbp} 305 185 0 0 0.15 0.15 {}
N 280 -320 280 -255 {}
N 280 -195 280 -150 {}
N 280 -150 280 -105 {}
C {devices/lab_wire.sym} 280 -150 0 0 {name=l8 lab=pa}
N 280 -45 280 60 {}
N 280 60 280 195 {}
N 280 60 340 60 {}
N 280 255 280 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -225 0 0 {name=MPB l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -225 470 -225 {}
C {devices/lab_pin.sym} 470 -225 0 0 {name=l9 lab=gp}
N 540 -225 560 -225 {}
C {devices/lab_pin.sym} 560 -225 0 1 {name=l10 lab=vdd}
T {pass, 2 x MLA2:
holds st at vt} 565 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -75 0 0 {name=MPDB l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -75 560 -75 {}
C {devices/lab_pin.sym} 560 -75 0 1 {name=l11 lab=vdd}
T {cascode replica
diode, 4.5/0.5} 565 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 225 0 0 {name=MNB l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 225 470 225 {}
C {devices/lab_pin.sym} 470 225 0 0 {name=l12 lab=iref}
N 540 225 560 225 {}
C {devices/lab_pin.sym} 560 225 0 1 {name=l13 lab=vss}
T {1 unit} 565 185 0 0 0.15 0.15 {}
N 540 -320 540 -255 {}
N 540 -195 540 -150 {}
N 540 -150 540 -105 {}
C {devices/lab_wire.sym} 540 -150 0 0 {name=l14 lab=st}
N 540 -45 540 0 {}
N 540 0 540 60 {}
N 540 60 540 195 {}
N 500 -75 480 -75 {}
N 480 -75 480 0 {}
N 480 0 540 0 {}
N 540 60 600 60 {}
N 540 255 540 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -225 0 0 {name=MPC l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 -225 730 -225 {}
C {devices/lab_pin.sym} 730 -225 0 0 {name=l15 lab=vbp}
N 800 -225 820 -225 {}
C {devices/lab_pin.sym} 820 -225 0 1 {name=l16 lab=vdd}
T {1 unit} 825 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -75 0 0 {name=MPCC l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 -75 730 -75 {}
C {devices/lab_pin.sym} 730 -75 0 0 {name=l17 lab=vbpc}
N 800 -75 820 -75 {}
C {devices/lab_pin.sym} 820 -75 0 1 {name=l18 lab=vdd}
T {cascode, 4.5/0.5} 825 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 75 0 0 {name=MDC l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 75 820 75 {}
C {devices/lab_pin.sym} 820 75 0 1 {name=l19 lab=vss}
T {NMOS cascode replica 3/1} 825 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 225 0 0 {name=RC w=0.5u l=124u model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd 0.5/124: source
near the fold level} 815 185 0 0 0.15 0.15 {}
N 800 -320 800 -255 {}
N 800 -195 800 -150 {}
N 800 -150 800 -105 {}
C {devices/lab_wire.sym} 800 -150 0 0 {name=l20 lab=pc}
N 800 -45 800 0 {}
N 800 0 800 45 {}
N 760 75 740 75 {}
N 740 75 740 0 {}
N 740 0 800 0 {}
C {devices/lab_wire.sym} 800 0 0 0 {name=l21 lab=gcas}
N 800 105 800 150 {}
N 800 150 800 195 {}
C {devices/lab_wire.sym} 800 150 0 0 {name=l22 lab=cs}
N 800 255 800 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -225 0 0 {name=MTE l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -225 990 -225 {}
C {devices/lab_pin.sym} 990 -225 0 0 {name=l23 lab=vbp}
N 1060 -225 1080 -225 {}
C {devices/lab_pin.sym} 1080 -225 0 1 {name=l24 lab=vdd}
T {tail replica, 1 unit
at the tail density} 1085 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -75 0 0 {name=MIE l=0.5u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -75 990 -75 {}
C {devices/lab_pin.sym} 990 -75 0 0 {name=l25 lab=vcmi}
T {input replica, one 10.5/0.5
finger at the pair density} 1085 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 75 0 0 {name=MCE l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 75 990 75 {}
C {devices/lab_pin.sym} 990 75 0 0 {name=l26 lab=gcas}
N 1060 75 1080 75 {}
C {devices/lab_pin.sym} 1080 75 0 1 {name=l27 lab=vss}
T {cascode replica on gcas:
sink drain at cs} 1085 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 225 0 0 {name=MSE l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 225 990 225 {}
C {devices/lab_pin.sym} 990 225 0 0 {name=l28 lab=vbn}
N 1060 225 1080 225 {}
C {devices/lab_pin.sym} 1080 225 0 1 {name=l29 lab=vss}
T {sink replica, 1 unit: vbn
carries the tail replica current} 1085 185 0 0 0.15 0.15 {}
N 1060 -320 1060 -255 {}
N 1060 -195 1060 -150 {}
N 1060 -150 1060 -105 {}
C {devices/lab_wire.sym} 1060 -150 0 0 {name=l30 lab=xe}
N 1060 -75 1080 -75 {}
N 1080 -75 1080 -150 {}
N 1080 -150 1060 -150 {}
N 1060 -45 1060 0 {}
N 1060 0 1060 45 {}
N 1060 0 1120 0 {}
N 1060 105 1060 150 {}
N 1060 150 1060 195 {}
C {devices/lab_wire.sym} 1060 150 0 0 {name=l31 lab=ye}
N 1060 255 1060 320 {}
C {sg13g2_pr/rppd.sym} 1320 -225 0 0 {name=RD w=0.5u l=205u model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd 0.5/205: 0.23 V to
0.28 V of tail headroom} 1335 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -75 0 0 {name=MIRD l=0.5u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input replica
diode, one finger} 1345 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 225 0 0 {name=MND l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 225 1250 225 {}
C {devices/lab_pin.sym} 1250 225 0 0 {name=l32 lab=iref}
N 1320 225 1340 225 {}
C {devices/lab_pin.sym} 1340 225 0 1 {name=l33 lab=vss}
T {2 units: the replica
and the level shift} 1345 185 0 0 0.15 0.15 {}
N 1320 -320 1320 -255 {}
N 1320 -195 1320 -150 {}
N 1320 -150 1320 -105 {}
C {devices/lab_wire.sym} 1320 -150 0 0 {name=l34 lab=hd}
N 1320 -75 1340 -75 {}
N 1340 -75 1340 -150 {}
N 1340 -150 1320 -150 {}
N 1320 -45 1320 0 {}
N 1320 0 1320 105 {}
N 1320 105 1320 195 {}
N 1280 -75 1260 -75 {}
N 1260 -75 1260 0 {}
N 1260 0 1320 0 {}
C {devices/lab_wire.sym} 1320 105 0 0 {name=l35 lab=vci}
N 1320 255 1320 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -225 0 0 {name=MPF l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1540 -225 1510 -225 {}
C {devices/lab_pin.sym} 1510 -225 0 0 {name=l36 lab=vbp}
N 1580 -225 1600 -225 {}
C {devices/lab_pin.sym} 1600 -225 0 1 {name=l37 lab=vdd}
T {1 unit} 1605 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -75 0 0 {name=MPCF l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1540 -75 1510 -75 {}
C {devices/lab_pin.sym} 1510 -75 0 0 {name=l38 lab=vbpc}
N 1580 -75 1600 -75 {}
C {devices/lab_pin.sym} 1600 -75 0 1 {name=l39 lab=vdd}
T {cascode, 4.5/0.5} 1605 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 75 0 0 {name=MLS l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 75 1600 75 {}
C {devices/lab_pin.sym} 1600 75 0 1 {name=l40 lab=vss}
T {level shift, 1 unit at
the follower density} 1605 35 0 0 0.15 0.15 {}
N 1580 -320 1580 -255 {}
N 1580 -195 1580 -150 {}
N 1580 -150 1580 -105 {}
C {devices/lab_wire.sym} 1580 -150 0 0 {name=l41 lab=pf}
N 1580 -45 1580 0 {}
N 1580 0 1580 45 {}
N 1540 75 1520 75 {}
N 1520 75 1520 0 {}
N 1520 0 1580 0 {}
C {devices/lab_wire.sym} 1580 0 0 0 {name=l42 lab=vgf}
N 1580 105 1320 105 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -75 0 0 {name=MF l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 -75 1860 -75 {}
C {devices/lab_pin.sym} 1860 -75 0 1 {name=l43 lab=vss}
T {vcmi follower, 4 units:
about 5 kohm out} 1865 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 225 0 0 {name=MNF l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 225 1770 225 {}
C {devices/lab_pin.sym} 1770 225 0 0 {name=l44 lab=iref}
N 1840 225 1860 225 {}
C {devices/lab_pin.sym} 1860 225 0 1 {name=l45 lab=vss}
T {follower sink, 4 units} 1865 185 0 0 0.15 0.15 {}
N 1580 0 1760 0 {}
N 1760 0 1760 -75 {}
N 1760 -75 1800 -75 {}
N 1840 -320 1840 -105 {}
N 1840 -45 1840 60 {}
N 1840 60 1840 195 {}
N 1840 255 1840 320 {}
C {sg13g2_pr/cap_cmim.sym} 2100 150 0 0 {name=CD0 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2260 150 0 0 {name=CD1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
N 1840 60 2100 60 {}
N 2100 60 2260 60 {}
N 2260 60 2380 60 {}
N 2100 60 2100 120 {}
N 2260 60 2260 120 {}
N 2100 180 2100 320 {}
N 2260 180 2260 320 {}
T {decoupling,
2 x 1.5 pF} 2120 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2620 -225 0 0 {name=RT w=0.5u l=366u model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd 0.5/366:
vt at 0.824 vdd} 2635 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2620 0 0 0 {name=RM w=0.5u l=1328u model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd 0.5/1328} 2635 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2620 225 0 0 {name=RN w=0.5u l=389u model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd 0.5/389:
vbnc at 0.187 vdd} 2635 185 0 0 0.15 0.15 {}
N 2620 -320 2620 -255 {}
N 2620 -195 2620 -150 {}
N 2620 -150 2620 -30 {}
C {devices/lab_wire.sym} 2620 -150 0 0 {name=l46 lab=vt}
N 2620 30 2620 150 {}
N 2620 150 2620 195 {}
N 2620 150 2680 150 {}
N 2620 255 2620 320 {}
T {The output range moves with vdd/2, so the sink and top-source
drops are fixed fractions of vdd rather than I x R, which
also cancels the rppd corner. vt drives only a gate, and the
loop of MA1 and MA2 sets st, which carries the MPDB current.} 2560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -225 0 0 {name=MLA1 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2880 -225 2900 -225 {}
C {devices/lab_pin.sym} 2900 -225 0 1 {name=l47 lab=vdd}
T {load diode, 6/1} 2905 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 75 0 0 {name=MA1 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2840 75 2810 75 {}
C {devices/lab_pin.sym} 2810 75 0 0 {name=l48 lab=st}
N 2880 75 2900 75 {}
C {devices/lab_pin.sym} 2900 75 0 1 {name=l49 lab=vss}
T {pair, 3/1} 2905 35 0 0 0.15 0.15 {}
N 2880 -320 2880 -255 {}
N 2880 -195 2880 -150 {}
N 2880 -150 2880 45 {}
N 2840 -225 2820 -225 {}
N 2820 -225 2820 -150 {}
N 2820 -150 2880 -150 {}
C {devices/lab_wire.sym} 2880 -150 0 0 {name=l50 lab=da}
N 2880 105 2880 150 {}
N 2880 150 3140 150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -225 0 0 {name=MLA2 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3140 -225 3160 -225 {}
C {devices/lab_pin.sym} 3160 -225 0 1 {name=l51 lab=vdd}
T {load diode,
mirrored into MPB} 3165 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 75 0 0 {name=MA2 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3100 75 3070 75 {}
C {devices/lab_pin.sym} 3070 75 0 0 {name=l52 lab=vt}
N 3140 75 3160 75 {}
C {devices/lab_pin.sym} 3160 75 0 1 {name=l53 lab=vss}
T {pair, 3/1} 3165 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 225 0 0 {name=MNT l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3100 225 3070 225 {}
C {devices/lab_pin.sym} 3070 225 0 0 {name=l54 lab=iref}
N 3140 225 3160 225 {}
C {devices/lab_pin.sym} 3160 225 0 1 {name=l55 lab=vss}
T {1 unit} 3165 185 0 0 0.15 0.15 {}
N 3140 -320 3140 -255 {}
N 3140 -195 3140 -150 {}
N 3140 -150 3140 45 {}
N 3100 -225 3080 -225 {}
N 3080 -225 3080 -150 {}
N 3080 -150 3140 -150 {}
C {devices/lab_wire.sym} 3140 -150 0 0 {name=l56 lab=gp}
N 3140 105 3140 150 {}
N 3140 150 3140 195 {}
C {devices/lab_wire.sym} 3140 150 0 0 {name=l57 lab=ta}
N 3140 255 3140 320 {}
N -100 -320 280 -320 {}
N 280 -320 540 -320 {}
N 540 -320 800 -320 {}
N 800 -320 1060 -320 {}
N 1060 -320 1320 -320 {}
N 1320 -320 1580 -320 {}
N 1580 -320 1840 -320 {}
N 1840 -320 2620 -320 {}
N 2620 -320 2880 -320 {}
N 2880 -320 3140 -320 {}
N -100 320 20 320 {}
N 20 320 280 320 {}
N 280 320 540 320 {}
N 540 320 800 320 {}
N 800 320 1060 320 {}
N 1060 320 1320 320 {}
N 1320 320 1840 320 {}
N 1840 320 2100 320 {}
N 2100 320 2260 320 {}
N 2260 320 2620 320 {}
N 2620 320 3140 320 {}

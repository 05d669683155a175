v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ota_fc.sch  -  folded-cascode OTA, boosted NMOS cascodes
--------------------------------------------------------} -600 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -640 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -610 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -580 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -550 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -600 -490 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -600 -460 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -600 -430 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -600 -400 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -600 -370 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p11 lab=vss}
T {vbnc is the fold-node level: each booster drives its NMOS cascode gate
so the fold node sits at vbnc, which the gain at 1.08 V needs.} -600 -280 0 0 0.2 0.2 {}
T {Input pair bodies are tied to the tail.} -600 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=156u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail, 26 units of 6/1 as the top sources; 2.5 uA a unit by design, 3.3 uA at tt} 70 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MINP l=0.5u w=136.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=foldn}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=tail}
T {13 x 10.5/0.5, weak inversion: gm 0.95 mS at ss_cold; pair sigma 0.4 mV} 490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MINN l=0.5u w=136.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=foldp}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=tail}
T {as MINP} 910 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MSP l=2u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=foldp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {sink, 14 x 3/2: Vdsat 0.13 V at ss_cold under 0.19 V; L 2 for matching} 1330 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MSN l=2u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=foldn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {as MSP} 70 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MCP l=2u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l21 lab=foldp}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 lab=cmc}
C {devices/lab_pin.sym} 440 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 440 220 0 1 {name=l24 lab=vss}
T {cmc half of the sink, equal to MSP so cmc sits at vbn when balanced} 490 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MCN l=2u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l25 lab=foldn}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 lab=cmc}
C {devices/lab_pin.sym} 860 250 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 860 220 0 1 {name=l28 lab=vss}
T {as MCP} 910 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MNCP l=1u w=45u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 lab=gcp}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l31 lab=foldp}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l32 lab=vss}
T {cascode, 15 x 3/1: weak inversion keeps its gate under the booster tail} 1330 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNCN l=1u w=45u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=gcn}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=foldn}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {as MNCP} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MTP l=1u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 400 440 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 440 470 0 1 {name=l39 lab=topp}
C {devices/lab_pin.sym} 440 440 0 1 {name=l40 lab=vdd}
T {top source, 15 units: 15/13 of half the tail keeps the cascodes on in slewing} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MTN l=1u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 440 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 860 470 0 1 {name=l43 lab=topn}
C {devices/lab_pin.sym} 860 440 0 1 {name=l44 lab=vdd}
T {as MTP} 910 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=MPCP l=0.5u w=67.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l45 lab=topp}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l46 lab=vbpc}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l47 lab=outp}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l48 lab=vdd}
T {cascode, 15 x 4.5/0.5: Vdsat 0.12 V at ss_cold, small drain load} 1330 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPCN l=0.5u w=67.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=topn}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=vbpc}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 lab=outn}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=vdd}
T {as MPCP} 70 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MBTP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 400 660 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 440 690 0 1 {name=l55 lab=btp}
C {devices/lab_pin.sym} 440 660 0 1 {name=l56 lab=vdd}
T {booster tail, 2 units: gm 38 uS drives the 0.21 pF cascode gate} 490 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MBRP l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l57 lab=btp}
C {devices/lab_pin.sym} 820 660 0 0 {name=l58 lab=vbnc}
C {devices/lab_pin.sym} 860 690 0 1 {name=l59 lab=bdp}
C {devices/lab_pin.sym} 860 660 0 1 {name=l60 lab=vdd}
T {6/2 PMOS pair: senses the 0.19 V fold node; L 2 for booster gain} 910 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MBFP l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l61 lab=btp}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l62 lab=foldp}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l63 lab=gcp}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l64 lab=vdd}
T {as MBRP} 1330 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MBDP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l65 lab=bdp}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=bdp}
C {devices/lab_pin.sym} 20 910 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 lab=vss}
T {4/2 mirror load: booster gain near 17 at ss_cold} 70 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MBOP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 1 {name=l69 lab=gcp}
C {devices/lab_pin.sym} 400 880 0 0 {name=l70 lab=bdp}
C {devices/lab_pin.sym} 440 910 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 440 880 0 1 {name=l72 lab=vss}
T {as MBDP} 490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MBTN l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 820 880 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 860 910 0 1 {name=l75 lab=btn}
C {devices/lab_pin.sym} 860 880 0 1 {name=l76 lab=vdd}
T {as MBTP} 910 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=MBRN l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l77 lab=btn}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l78 lab=vbnc}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l79 lab=bdn}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l80 lab=vdd}
T {as MBRP} 1330 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MBFN l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=btn}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=foldn}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l83 lab=gcn}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=vdd}
T {as MBRP} 70 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MBDN l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l85 lab=bdn}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l86 lab=bdn}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l88 lab=vss}
T {as MBDP} 490 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MBON l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l89 lab=gcn}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l90 lab=bdn}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l92 lab=vss}
T {as MBDP} 910 1050 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ota_fc.sch  -  folded-cascode OTA, boosted NMOS cascodes
--------------------------------------------------------} -900 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 200 -180 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 300 -90 0 1 {name=p3 lab=outp}
C {devices/opin.sym} -300 -90 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -900 -640 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -900 -610 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -900 -580 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -900 -550 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -900 -520 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -900 -420 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -900 260 0 1 {name=p11 lab=vss}
T {vbnc is the fold-node level: each booster drives its NMOS cascode gate
so the fold node sits at vbnc, which the gain at 1.08 V needs.
Input pair bodies are tied to the tail.} -900 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -180 0 0 {name=MINP l=0.5u w=136.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {13 x 10.5/0.5, weak inversion:
gm 0.95 mS at ss_cold,
pair sigma 0.4 mV} -290 -255 0 0 0.13 0.13 {}
N -160 -180 -200 -180 {}
N -120 -180 -100 -180 {}
N -100 -180 -100 -250 {}
N -120 -250 -100 -250 {}
N -100 -250 0 -250 {}
N -120 -250 -120 -210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -320 0 0 {name=MTN l=1u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N -440 -320 -470 -320 {}
C {devices/lab_pin.sym} -470 -320 0 0 {name=l1 lab=vbp}
N -400 -320 -380 -320 {}
C {devices/lab_pin.sym} -380 -320 0 1 {name=l2 lab=vdd}
T {top source, 15 units: 15/13 of half
the tail keeps the cascodes on in slewing} -375 -368 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -180 0 0 {name=MPCN l=0.5u w=67.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N -440 -180 -470 -180 {}
C {devices/lab_pin.sym} -470 -180 0 0 {name=l3 lab=vbpc}
N -400 -180 -380 -180 {}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l4 lab=vdd}
T {cascode, 15 x 4.5/0.5: Vdsat 0.12 V
at ss_cold, small drain load} -375 -228 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -20 0 0 {name=MNCN l=1u w=45u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N -400 -20 -380 -20 {}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l5 lab=vss}
T {cascode, 15 x 3/1: weak inversion keeps
its gate under the booster tail} -375 -68 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 160 0 0 {name=MSN l=2u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N -440 160 -470 160 {}
C {devices/lab_pin.sym} -470 160 0 0 {name=l6 lab=vbn}
N -400 160 -380 160 {}
C {devices/lab_pin.sym} -380 160 0 1 {name=l7 lab=vss}
T {sink, 14 x 3/2: Vdsat 0.13 V at ss_cold
under 0.19 V, L 2 for matching} -375 212 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 160 0 0 {name=MCN l=2u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 160 -310 160 {}
C {devices/lab_pin.sym} -310 160 0 0 {name=l8 lab=cmc}
N -240 160 -220 160 {}
C {devices/lab_pin.sym} -220 160 0 1 {name=l9 lab=vss}
T {cmc half of the sink, equal to MSN
so cmc sits at vbn when balanced} -215 238 0 0 0.13 0.13 {}
N -400 -420 -400 -350 {}
N -400 -290 -400 -250 {}
N -400 -250 -400 -210 {}
C {devices/lab_wire.sym} -400 -250 0 0 {name=l10 lab=topn}
N -400 -150 -400 -90 {}
N -400 -90 -400 -50 {}
N -400 -90 -300 -90 {}
N -400 10 -400 80 {}
N -400 80 -400 130 {}
N -120 -150 -120 80 {}
N -120 80 -240 80 {}
N -240 80 -400 80 {}
N -240 80 -240 130 {}
C {devices/lab_wire.sym} -400 80 0 0 {name=l11 lab=foldn}
N -400 190 -400 260 {}
N -240 190 -240 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 -320 0 0 {name=MBTN l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -700 -320 -730 -320 {}
C {devices/lab_pin.sym} -730 -320 0 0 {name=l12 lab=vbp}
N -660 -320 -640 -320 {}
C {devices/lab_pin.sym} -640 -320 0 1 {name=l13 lab=vdd}
T {booster tail, 2 units: gm 38 uS
drives the 0.21 pF cascode gate} -740 -368 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -180 0 0 {name=MBRN l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -800 -180 -830 -180 {}
C {devices/lab_pin.sym} -830 -180 0 0 {name=l14 lab=vbnc}
N -760 -180 -740 -180 {}
C {devices/lab_pin.sym} -740 -180 0 1 {name=l15 lab=vdd}
T {6/2 PMOS pair: senses
the 0.19 V fold node,
L 2 for booster gain} -895 -135 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -180 0 1 {name=MBFN l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -560 -180 -580 -180 {}
C {devices/lab_pin.sym} -580 -180 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 160 0 1 {name=MBDN l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -760 160 -780 160 {}
C {devices/lab_pin.sym} -780 160 0 0 {name=l17 lab=vss}
T {4/2 mirror load: booster
gain near 17 at ss_cold} -850 212 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 160 0 0 {name=MBON l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -560 160 -540 160 {}
C {devices/lab_pin.sym} -540 160 0 1 {name=l18 lab=vss}
N -660 -420 -660 -350 {}
N -660 -290 -660 -250 {}
N -760 -250 -660 -250 {}
N -660 -250 -560 -250 {}
N -760 -250 -760 -210 {}
N -560 -250 -560 -210 {}
C {devices/lab_wire.sym} -660 -250 0 0 {name=l19 lab=btn}
N -760 -150 -760 80 {}
N -760 80 -760 130 {}
N -720 160 -660 160 {}
N -660 160 -600 160 {}
N -660 160 -660 80 {}
N -660 80 -760 80 {}
C {devices/lab_wire.sym} -760 80 0 0 {name=l20 lab=bdn}
N -560 -150 -560 -20 {}
N -560 -20 -560 130 {}
N -560 -20 -440 -20 {}
C {devices/lab_wire.sym} -560 -20 0 0 {name=l21 lab=gcn}
N -520 -180 -520 80 {}
N -520 80 -400 80 {}
N -760 190 -760 260 {}
N -560 190 -560 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -180 0 1 {name=MINN l=0.5u w=136.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MINP} 128 -228 0 0 0.13 0.13 {}
N 160 -180 200 -180 {}
N 120 -180 100 -180 {}
N 100 -180 100 -250 {}
N 120 -250 100 -250 {}
N 100 -250 0 -250 {}
N 120 -250 120 -210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -320 0 1 {name=MTP l=1u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -320 470 -320 {}
C {devices/lab_pin.sym} 470 -320 0 1 {name=l22 lab=vbp}
N 400 -320 380 -320 {}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l23 lab=vdd}
T {as MTN} 408 -368 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -180 0 1 {name=MPCP l=0.5u w=67.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -180 470 -180 {}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l24 lab=vbpc}
N 400 -180 380 -180 {}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l25 lab=vdd}
T {as MPCN} 408 -228 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -20 0 1 {name=MNCP l=1u w=45u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -20 380 -20 {}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l26 lab=vss}
T {as MNCN} 408 -68 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 1 {name=MSP l=2u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 160 470 160 {}
C {devices/lab_pin.sym} 470 160 0 1 {name=l27 lab=vbn}
N 400 160 380 160 {}
C {devices/lab_pin.sym} 380 160 0 0 {name=l28 lab=vss}
T {as MSN} 408 200 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 1 {name=MCP l=2u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 160 310 160 {}
C {devices/lab_pin.sym} 310 160 0 1 {name=l29 lab=cmc}
N 240 160 220 160 {}
C {devices/lab_pin.sym} 220 160 0 0 {name=l30 lab=vss}
T {as MCN} 248 200 0 0 0.13 0.13 {}
N 400 -420 400 -350 {}
N 400 -290 400 -250 {}
N 400 -250 400 -210 {}
C {devices/lab_wire.sym} 400 -250 0 0 {name=l31 lab=topp}
N 400 -150 400 -90 {}
N 400 -90 400 -50 {}
N 400 -90 300 -90 {}
N 400 10 400 80 {}
N 400 80 400 130 {}
N 120 -150 120 80 {}
N 120 80 240 80 {}
N 240 80 400 80 {}
N 240 80 240 130 {}
C {devices/lab_wire.sym} 400 80 0 0 {name=l32 lab=foldp}
N 400 190 400 260 {}
N 240 190 240 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -320 0 1 {name=MBTP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 -320 730 -320 {}
C {devices/lab_pin.sym} 730 -320 0 1 {name=l33 lab=vbp}
N 660 -320 640 -320 {}
C {devices/lab_pin.sym} 640 -320 0 0 {name=l34 lab=vdd}
T {as MBTN} 668 -368 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -180 0 1 {name=MBRP l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800 -180 830 -180 {}
C {devices/lab_pin.sym} 830 -180 0 1 {name=l35 lab=vbnc}
N 760 -180 740 -180 {}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l36 lab=vdd}
T {as MBRN} 768 -140 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -180 0 0 {name=MBFP l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 -180 580 -180 {}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l37 lab=vdd}
T {as MBRN} 510 -228 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 160 0 0 {name=MBDP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 160 780 160 {}
C {devices/lab_pin.sym} 780 160 0 1 {name=l38 lab=vss}
T {as MBDN} 710 200 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 160 0 1 {name=MBOP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 160 540 160 {}
C {devices/lab_pin.sym} 540 160 0 0 {name=l39 lab=vss}
T {as MBDN} 568 112 0 0 0.13 0.13 {}
N 660 -420 660 -350 {}
N 660 -290 660 -250 {}
N 760 -250 660 -250 {}
N 660 -250 560 -250 {}
N 760 -250 760 -210 {}
N 560 -250 560 -210 {}
C {devices/lab_wire.sym} 660 -250 0 0 {name=l40 lab=btp}
N 760 -150 760 80 {}
N 760 80 760 130 {}
N 720 160 660 160 {}
N 660 160 600 160 {}
N 660 160 660 80 {}
N 660 80 760 80 {}
C {devices/lab_wire.sym} 760 80 0 0 {name=l41 lab=bdp}
N 560 -150 560 -20 {}
N 560 -20 560 130 {}
N 560 -20 440 -20 {}
C {devices/lab_wire.sym} 560 -20 0 0 {name=l42 lab=gcp}
N 520 -180 520 80 {}
N 520 80 400 80 {}
N 760 190 760 260 {}
N 560 190 560 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MT l=1u w=156u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
N -40 -320 -70 -320 {}
C {devices/lab_pin.sym} -70 -320 0 0 {name=l43 lab=vbp}
N 0 -320 40 -320 {}
C {devices/lab_pin.sym} 40 -320 0 1 {name=l44 lab=vdd}
N 0 -420 0 -350 {}
N 0 -290 0 -250 {}
C {devices/lab_wire.sym} 0 -250 0 0 {name=l45 lab=tail}
T {tail, 26 units of 6/1 as the top
sources: 2.5 uA a unit by design,
3.3 uA at tt} 60 -380 0 0 0.13 0.13 {}
N -900 -420 -660 -420 {}
N -660 -420 -400 -420 {}
N -400 -420 0 -420 {}
N 0 -420 400 -420 {}
N 400 -420 660 -420 {}
N -900 260 -760 260 {}
N -760 260 -560 260 {}
N -560 260 -400 260 {}
N -400 260 -240 260 {}
N -240 260 240 260 {}
N 240 260 400 260 {}
N 400 260 560 260 {}
N 560 260 760 260 {}

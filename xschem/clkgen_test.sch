v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
clkgen_test.sch  -  step register, test phases and hold state
--------------------------------------------------------} -400 -640 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=clk_buf}
C {devices/ipin.sym} -400 -470 0 0 {name=p2 lab=clk_bar}
C {devices/ipin.sym} -120 40 0 0 {name=p3 lab=step}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=held}
C {devices/ipin.sym} -400 -410 0 0 {name=p5 lab=p1b}
C {devices/ipin.sym} -400 -380 0 0 {name=p6 lab=p1eb}
C {devices/ipin.sym} -400 -350 0 0 {name=p7 lab=p2b}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=p2e}
C {devices/opin.sym} 940 -120 0 0 {name=p9 lab=t1}
C {devices/opin.sym} 1080 0 0 0 {name=p10 lab=t1b}
C {devices/opin.sym} 1740 -120 0 0 {name=p11 lab=t2}
C {devices/opin.sym} 1880 0 0 0 {name=p12 lab=t2b}
C {devices/opin.sym} 1420 0 0 0 {name=p13 lab=t1e}
C {devices/opin.sym} 2320 0 0 0 {name=p14 lab=t2e}
C {devices/opin.sym} 2800 0 0 0 {name=p15 lab=hd}
C {devices/opin.sym} 2660 -120 0 0 {name=p16 lab=hdb}
C {devices/iopin.sym} -400 -290 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p18 lab=vss}
T {The step register is the hold register's master-slave pair on the same clocks,
so step changes at the rising edge, while p2 and p2e are still high.
With it clear t2 and t2e stay high and t1 and t1e low.
hd pulls t2 and t2e low as well, because the register clears
one edge before hold is released.} -400 -220 0 0 0.2 0.2 {}
T {step register} -60 -420 0 0 0.4 0.4 {}
T {sizes as the hold register:
gates 0.5 u n, 0.8 u p;
stages 1.0 u p, 0.5 u n;
keepers 0.3 u at L 0.5 u,
weak, so the gates overrule them} -60 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 1 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 3 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 40 -30 40 {}
N -30 0 -30 40 {}
N -30 40 -30 80 {}
N 30 0 30 40 {}
N 30 40 30 80 {}
N 0 0 0 25 {}
C {devices/lab_pin.sym} 0 25 3 0 {name=l1 lab=vss}
N 0 80 0 55 {}
C {devices/lab_pin.sym} 0 55 1 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 0 -40 1 0 {name=l3 lab=clk_bar}
C {devices/lab_pin.sym} 0 120 3 0 {name=l4 lab=clk_buf}
T {input gate,
open while clk low} -60 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -20 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 140 100 0 1 {name=l8 lab=vss}
N 30 40 100 40 {}
N 100 -20 100 40 {}
N 100 40 100 100 {}
N 140 10 140 40 {}
N 140 40 140 70 {}
N 140 40 170 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 220 0 0 {name=MP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 260 220 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 0 {name=MN3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 260 340 0 1 {name=l12 lab=vss}
N 170 40 170 280 {}
N 170 280 220 280 {}
N 220 220 220 280 {}
N 220 280 220 340 {}
N 260 250 260 280 {}
N 260 280 260 310 {}
N 260 280 290 280 {}
N 290 280 290 440 {}
N 290 440 90 440 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 380 1 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 500 3 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 30 80 30 400 {}
N 30 400 30 480 {}
N 90 400 90 440 {}
N 90 440 90 480 {}
N 60 400 60 425 {}
C {devices/lab_pin.sym} 60 425 3 0 {name=l13 lab=vss}
N 60 480 60 455 {}
C {devices/lab_pin.sym} 60 455 1 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 60 360 1 0 {name=l15 lab=clk_buf}
C {devices/lab_pin.sym} 60 520 3 0 {name=l16 lab=clk_bar}
T {keeper gate,
closed while clk high} -60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 1 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 3 0 {name=MP5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 170 40 270 40 {}
N 270 0 270 40 {}
N 270 40 270 80 {}
N 330 0 330 40 {}
N 330 40 330 80 {}
N 300 0 300 25 {}
C {devices/lab_pin.sym} 300 25 3 0 {name=l17 lab=vss}
N 300 80 300 55 {}
C {devices/lab_pin.sym} 300 55 1 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 300 -40 1 0 {name=l19 lab=clk_buf}
C {devices/lab_pin.sym} 300 120 3 0 {name=l20 lab=clk_bar}
T {slave gate,
open while clk high} 240 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -20 0 0 {name=MP6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 440 100 0 1 {name=l24 lab=vss}
N 330 40 400 40 {}
N 400 -20 400 40 {}
N 400 40 400 100 {}
N 440 10 440 40 {}
N 440 40 440 70 {}
N 440 40 470 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 220 0 0 {name=MP7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 190 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 560 220 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 340 0 0 {name=MN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 370 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 560 340 0 1 {name=l28 lab=vss}
N 470 40 470 280 {}
N 470 280 520 280 {}
N 520 220 520 280 {}
N 520 280 520 340 {}
N 560 250 560 280 {}
N 560 280 560 310 {}
N 560 280 590 280 {}
N 590 280 590 440 {}
N 590 440 390 440 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 380 1 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 500 3 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 330 80 330 400 {}
N 330 400 330 480 {}
N 390 400 390 440 {}
N 390 440 390 480 {}
N 360 400 360 425 {}
C {devices/lab_pin.sym} 360 425 3 0 {name=l29 lab=vss}
N 360 480 360 455 {}
C {devices/lab_pin.sym} 360 455 1 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 360 360 1 0 {name=l31 lab=clk_bar}
C {devices/lab_pin.sym} 360 520 3 0 {name=l32 lab=clk_buf}
T {keeper gate,
closed while clk low} 300 540 0 0 0.15 0.15 {}
T {The NOR gates take the slave's own node, which settles one stage
after the clock, so a clearing register lifts t2e's hold term
some four stages before p2e falls and leaves no dip on t2e.} 280 -420 0 0 0.15 0.15 {}
N 330 0 330 -300 {}
N 470 40 470 -340 {}
N 330 -300 680 -300 {}
N 680 -300 1160 -300 {}
N 1160 -300 1960 -300 {}
N 470 -340 1480 -340 {}
T {test phases} 700 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -160 0 0 {name=MP9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l35 lab=p1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=MP10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 90 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 780 60 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 900 60 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 860 60 0 0 {name=l41 lab=p1b}
N 780 -130 780 -90 {}
N 680 -300 680 0 {}
N 680 0 740 0 {}
N 740 -60 740 0 {}
N 740 0 740 60 {}
N 780 -30 780 0 {}
N 780 0 780 30 {}
N 780 0 900 0 {}
N 900 0 900 30 {}
N 900 0 940 0 {}
N 940 0 940 -120 {}
N 940 0 1000 0 {}
T {W 3 u p in series, 1 u n: t1 drives two
bottom-plate NMOS gates and their track,
about 60 fF, with edges under 1 ns at ss_cold} 700 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -60 0 0 {name=MP11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -90 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 60 0 0 {name=MN11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 90 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l45 lab=vss}
N 1000 -60 1000 0 {}
N 1000 0 1000 60 {}
N 1040 -30 1040 0 {}
N 1040 0 1040 30 {}
N 1040 0 1080 0 {}
T {W 3 u p, 1.2 u n: two
bottom-plate PMOS gates
and their track, about 70 fF} 980 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -160 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -190 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1260 -160 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l48 lab=p1eb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -60 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -60 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 60 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 60 0 0 {name=MN13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l54 lab=p1eb}
N 1260 -130 1260 -90 {}
N 1160 -300 1160 0 {}
N 1160 0 1220 0 {}
N 1220 -60 1220 0 {}
N 1220 0 1220 60 {}
N 1260 -30 1260 0 {}
N 1260 0 1260 30 {}
N 1260 0 1380 0 {}
N 1380 0 1380 30 {}
N 1380 0 1420 0 {}
T {W 2 u p in series, 0.6 u n:
two top-plate gates and their
track, about 40 fF} 1180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -60 0 0 {name=MP14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -60 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -60 0 0 {name=MP15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -160 0 0 {name=MP23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -190 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1640 -160 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=l105 lab=hd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=MN23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1660 60 0 0 {name=l108 lab=hd}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1660 -60 0 0 {name=l59 lab=p2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=MN14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=MN15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l63 lab=p2b}
N 1480 -340 1480 0 {}
N 1480 0 1540 0 {}
N 1540 -60 1540 0 {}
N 1540 0 1540 60 {}
N 1580 -30 1580 0 {}
N 1580 0 1580 30 {}
N 1580 90 1580 130 {}
N 1580 0 1700 0 {}
N 1700 -30 1700 0 {}
N 1700 0 1740 0 {}
N 1700 0 1700 30 {}
N 1580 -90 1640 -90 {}
N 1640 -90 1700 -90 {}
N 1640 -130 1640 -90 {}
N 1740 0 1740 -120 {}
N 1740 0 1800 0 {}
T {W 2 u n in series, 3 u p under
the 3 u hd device: as t1;
1 u n of hd pulls it low in hold} 1500 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -60 0 0 {name=MP16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -90 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1840 -60 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 60 0 0 {name=MN16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 90 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l67 lab=vss}
N 1800 -60 1800 0 {}
N 1800 0 1800 60 {}
N 1840 -30 1840 0 {}
N 1840 0 1840 30 {}
N 1840 0 1880 0 {}
T {W 3 u p, 1.2 u n:
as t1b} 1780 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -160 0 0 {name=MP17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -190 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2060 -160 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2020 -160 0 0 {name=l70 lab=p2e}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -60 0 0 {name=MP18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -60 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 60 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 90 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2060 60 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 60 0 0 {name=MN18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 90 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2140 60 0 0 {name=l76 lab=p2e}
N 2060 -130 2060 -90 {}
N 1960 -300 1960 0 {}
N 1960 0 2020 0 {}
N 2020 -60 2020 0 {}
N 2020 0 2020 60 {}
N 2060 -30 2060 0 {}
N 2060 0 2060 30 {}
N 2060 0 2180 0 {}
N 2180 0 2180 30 {}
N 2180 0 2240 0 {}
T {W 1 u p in series, 0.3 u n:
drives only the next stage} 1980 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -60 0 0 {name=MP19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -160 0 0 {name=MP24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -190 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2280 -160 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2240 -160 0 0 {name=l111 lab=hd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 60 0 0 {name=MN24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 90 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 2380 60 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l114 lab=hd}
C {devices/lab_pin.sym} 2280 -60 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 60 0 0 {name=MN19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 90 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2280 60 0 1 {name=l80 lab=vss}
N 2240 -60 2240 0 {}
N 2240 0 2240 60 {}
N 2280 -30 2280 0 {}
N 2280 0 2280 30 {}
N 2280 0 2320 0 {}
N 2280 -130 2280 -90 {}
N 2320 0 2380 0 {}
N 2380 0 2380 30 {}
T {W 4 u p in series with
the hd device, 0.6 u n: as t1e} 2220 240 0 0 0.15 0.15 {}
T {hold state} 2420 -420 0 0 0.4 0.4 {}
T {hd rises only once p2 has fallen after the
registered hold, and falls with held, three
stages before the first new phase.} 2420 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -60 0 0 {name=MP20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -90 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2500 -60 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -60 0 0 {name=MP21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -90 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2580 -60 0 0 {name=l85 lab=p2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 60 0 0 {name=MN20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 60 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 160 0 0 {name=MN21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 190 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2500 160 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2460 160 0 0 {name=l89 lab=p2b}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l90 lab=held}
N 2420 0 2460 0 {}
N 2460 -60 2460 0 {}
N 2460 0 2460 60 {}
N 2500 -30 2500 0 {}
N 2500 0 2500 30 {}
N 2500 90 2500 130 {}
N 2500 0 2620 0 {}
N 2620 -30 2620 0 {}
N 2620 0 2660 0 {}
N 2660 0 2660 -120 {}
N 2660 0 2720 0 {}
T {W 2 u n in series, 1.5 u p:
damping switches of three
integrators, edges not timed} 2420 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -60 0 0 {name=MP22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2760 -90 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2760 -60 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 60 0 0 {name=MN22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2760 90 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2760 60 0 1 {name=l94 lab=vss}
N 2720 -60 2720 0 {}
N 2720 0 2720 60 {}
N 2760 -30 2760 0 {}
N 2760 0 2760 30 {}
N 2760 0 2800 0 {}
T {W 3 u p, 1.2 u n:
as hdb} 2700 160 0 0 0.15 0.15 {}

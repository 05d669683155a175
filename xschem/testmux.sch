v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {test multiplexer, break-before-make decode} 0 -1400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -1300 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -600 -1270 0 0 {name=p2 lab=sel0}
C {devices/ipin.sym} -600 -1240 0 0 {name=p3 lab=sel1}
C {devices/iopin.sym} -600 -1210 0 0 {name=p4 lab=v1p}
C {devices/iopin.sym} -600 -1180 0 0 {name=p5 lab=v1n}
C {devices/iopin.sym} -600 -1150 0 0 {name=p6 lab=v2p}
C {devices/iopin.sym} -600 -1120 0 0 {name=p7 lab=v2n}
C {devices/iopin.sym} -600 -1090 0 0 {name=p8 lab=v3p}
C {devices/iopin.sym} -600 -1060 0 0 {name=p9 lab=v3n}
C {devices/iopin.sym} -600 -1030 0 0 {name=p10 lab=vcm}
C {devices/iopin.sym} -600 -1000 0 0 {name=p11 lab=atp}
C {devices/iopin.sym} -600 -970 0 0 {name=p12 lab=atn}
C {devices/iopin.sym} -600 -940 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -600 -910 0 0 {name=p14 lab=vss}
T {transmission gates} 0 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R on 3.1k max at ss_cold with the PMOS} 60 -1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=vcm}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=drive_n_tie}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=atp}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -1000 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x NMOS: weak PMOS near vcm+0.18} 480 -1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -1030 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 400 -1000 0 0 {name=l6 lab=drive_p_tie}
C {devices/lab_pin.sym} 440 -970 0 0 {name=l7 lab=atp}
C {devices/lab_pin.sym} 440 -1000 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -780 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R on 3.1k max at ss_cold with the PMOS} 60 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -810 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l10 lab=drive_n_tie}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l11 lab=atn}
C {devices/lab_pin.sym} 20 -780 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -780 0 0 {name=M4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x NMOS: weak PMOS near vcm+0.18} 480 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -810 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 400 -780 0 0 {name=l14 lab=drive_p_tie}
C {devices/lab_pin.sym} 440 -750 0 0 {name=l15 lab=atn}
C {devices/lab_pin.sym} 440 -780 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -1000 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R on 3.1k max at ss_cold with the PMOS} 900 -1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -1030 0 0 {name=l17 lab=v1p}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l18 lab=drive_n1}
C {devices/lab_pin.sym} 860 -970 0 0 {name=l19 lab=atp}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1000 0 0 {name=M6 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x NMOS: weak PMOS near vcm+0.18} 1320 -1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -1030 0 0 {name=l21 lab=v1p}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l22 lab=drive_p1}
C {devices/lab_pin.sym} 1280 -970 0 0 {name=l23 lab=atp}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -780 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R on 3.1k max at ss_cold with the PMOS} 900 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -810 0 0 {name=l25 lab=v1n}
C {devices/lab_pin.sym} 820 -780 0 0 {name=l26 lab=drive_n1}
C {devices/lab_pin.sym} 860 -750 0 0 {name=l27 lab=atn}
C {devices/lab_pin.sym} 860 -780 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -780 0 0 {name=M8 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x NMOS: weak PMOS near vcm+0.18} 1320 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -810 0 0 {name=l29 lab=v1n}
C {devices/lab_pin.sym} 1240 -780 0 0 {name=l30 lab=drive_p1}
C {devices/lab_pin.sym} 1280 -750 0 0 {name=l31 lab=atn}
C {devices/lab_pin.sym} 1280 -780 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -1000 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R on 3.1k max at ss_cold with the PMOS} 1740 -1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -1030 0 0 {name=l33 lab=v2p}
C {devices/lab_pin.sym} 1660 -1000 0 0 {name=l34 lab=drive_n2}
C {devices/lab_pin.sym} 1700 -970 0 0 {name=l35 lab=atp}
C {devices/lab_pin.sym} 1700 -1000 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1000 0 0 {name=M10 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x NMOS: weak PMOS near vcm+0.18} 2160 -1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l37 lab=v2p}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l38 lab=drive_p2}
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l39 lab=atp}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -780 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R on 3.1k max at ss_cold with the PMOS} 1740 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -810 0 0 {name=l41 lab=v2n}
C {devices/lab_pin.sym} 1660 -780 0 0 {name=l42 lab=drive_n2}
C {devices/lab_pin.sym} 1700 -750 0 0 {name=l43 lab=atn}
C {devices/lab_pin.sym} 1700 -780 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -780 0 0 {name=M12 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x NMOS: weak PMOS near vcm+0.18} 2160 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -810 0 0 {name=l45 lab=v2n}
C {devices/lab_pin.sym} 2080 -780 0 0 {name=l46 lab=drive_p2}
C {devices/lab_pin.sym} 2120 -750 0 0 {name=l47 lab=atn}
C {devices/lab_pin.sym} 2120 -780 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -1000 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R on 3.1k max at ss_cold with the PMOS} 2580 -1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 -1030 0 0 {name=l49 lab=v3p}
C {devices/lab_pin.sym} 2500 -1000 0 0 {name=l50 lab=drive_n3}
C {devices/lab_pin.sym} 2540 -970 0 0 {name=l51 lab=atp}
C {devices/lab_pin.sym} 2540 -1000 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -1000 0 0 {name=M14 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x NMOS: weak PMOS near vcm+0.18} 3000 -1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 -1030 0 0 {name=l53 lab=v3p}
C {devices/lab_pin.sym} 2920 -1000 0 0 {name=l54 lab=drive_p3}
C {devices/lab_pin.sym} 2960 -970 0 0 {name=l55 lab=atp}
C {devices/lab_pin.sym} 2960 -1000 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -780 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R on 3.1k max at ss_cold with the PMOS} 2580 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 -810 0 0 {name=l57 lab=v3n}
C {devices/lab_pin.sym} 2500 -780 0 0 {name=l58 lab=drive_n3}
C {devices/lab_pin.sym} 2540 -750 0 0 {name=l59 lab=atn}
C {devices/lab_pin.sym} 2540 -780 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -780 0 0 {name=M16 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x NMOS: weak PMOS near vcm+0.18} 3000 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 -810 0 0 {name=l61 lab=v3n}
C {devices/lab_pin.sym} 2920 -780 0 0 {name=l62 lab=drive_p3}
C {devices/lab_pin.sym} 2960 -750 0 0 {name=l63 lab=atn}
C {devices/lab_pin.sym} 2960 -780 0 0 {name=l64 lab=vdd}
T {decode} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M17 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic, static} 60 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l65 lab=sel0_n}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l66 lab=sel0}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M18 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic, static} 60 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l70 lab=sel0}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l71 lab=sel0_n}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 0 {name=M19 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic, static} 480 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -210 0 0 {name=l73 lab=sel1_n}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l74 lab=sel1}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=M20 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic, static} 480 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -430 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l78 lab=sel1}
C {devices/lab_pin.sym} 440 -370 0 0 {name=l79 lab=sel1_n}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -400 0 0 {name=M21 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 1320 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -430 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 1280 -370 0 0 {name=l83 lab=skip1}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -400 0 0 {name=M22 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 1740 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -430 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l86 lab=sel0}
C {devices/lab_pin.sym} 1700 -370 0 0 {name=l87 lab=skip1}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M23 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 2160 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l90 lab=sel1_n}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l91 lab=skip1}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -180 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 1320 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -210 0 0 {name=l93 lab=skip1}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l95 lab=skip1_stack1}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 40 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 1740 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l97 lab=skip1_stack1}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l98 lab=sel0}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l99 lab=skip1_stack2}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 2160 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l101 lab=skip1_stack2}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l102 lab=sel1_n}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -400 0 0 {name=M27 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 3000 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 -430 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2920 -400 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 2960 -370 0 0 {name=l107 lab=skip2}
C {devices/lab_pin.sym} 2960 -400 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -400 0 0 {name=M28 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 3420 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 -430 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3340 -400 0 0 {name=l110 lab=sel1}
C {devices/lab_pin.sym} 3380 -370 0 0 {name=l111 lab=skip2}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -400 0 0 {name=M29 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 3840 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3800 -430 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 3760 -400 0 0 {name=l114 lab=sel0_n}
C {devices/lab_pin.sym} 3800 -370 0 0 {name=l115 lab=skip2}
C {devices/lab_pin.sym} 3800 -400 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -180 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 3000 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 -210 0 0 {name=l117 lab=skip2}
C {devices/lab_pin.sym} 2920 -180 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 2960 -150 0 0 {name=l119 lab=skip2_stack1}
C {devices/lab_pin.sym} 2960 -180 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 40 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 3420 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 10 0 0 {name=l121 lab=skip2_stack1}
C {devices/lab_pin.sym} 3340 40 0 0 {name=l122 lab=sel1}
C {devices/lab_pin.sym} 3380 70 0 0 {name=l123 lab=skip2_stack2}
C {devices/lab_pin.sym} 3380 40 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 260 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 3840 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3800 230 0 0 {name=l125 lab=skip2_stack2}
C {devices/lab_pin.sym} 3760 260 0 0 {name=l126 lab=sel0_n}
C {devices/lab_pin.sym} 3800 290 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3800 260 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 -400 0 0 {name=M33 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 4680 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4640 -430 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 4600 -400 0 0 {name=l130 lab=en}
C {devices/lab_pin.sym} 4640 -370 0 0 {name=l131 lab=skip3}
C {devices/lab_pin.sym} 4640 -400 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -400 0 0 {name=M34 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 5100 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5060 -430 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 5020 -400 0 0 {name=l134 lab=sel1}
C {devices/lab_pin.sym} 5060 -370 0 0 {name=l135 lab=skip3}
C {devices/lab_pin.sym} 5060 -400 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 -400 0 0 {name=M35 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 5520 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5480 -430 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 5440 -400 0 0 {name=l138 lab=sel0}
C {devices/lab_pin.sym} 5480 -370 0 0 {name=l139 lab=skip3}
C {devices/lab_pin.sym} 5480 -400 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -180 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 4680 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4640 -210 0 0 {name=l141 lab=skip3}
C {devices/lab_pin.sym} 4600 -180 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 4640 -150 0 0 {name=l143 lab=skip3_stack1}
C {devices/lab_pin.sym} 4640 -180 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 40 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 5100 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5060 10 0 0 {name=l145 lab=skip3_stack1}
C {devices/lab_pin.sym} 5020 40 0 0 {name=l146 lab=sel1}
C {devices/lab_pin.sym} 5060 70 0 0 {name=l147 lab=skip3_stack2}
C {devices/lab_pin.sym} 5060 40 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 260 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 5520 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5480 230 0 0 {name=l149 lab=skip3_stack2}
C {devices/lab_pin.sym} 5440 260 0 0 {name=l150 lab=sel0}
C {devices/lab_pin.sym} 5480 290 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 5480 260 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -400 0 0 {name=M39 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 6360 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6320 -430 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 6280 -400 0 0 {name=l154 lab=skip1}
C {devices/lab_pin.sym} 6320 -370 0 0 {name=l155 lab=skip_tie}
C {devices/lab_pin.sym} 6320 -400 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 -400 0 0 {name=M40 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 6780 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6740 -430 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 6700 -400 0 0 {name=l158 lab=skip2}
C {devices/lab_pin.sym} 6740 -370 0 0 {name=l159 lab=skip_tie}
C {devices/lab_pin.sym} 6740 -400 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7140 -400 0 0 {name=M41 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 7200 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7160 -430 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 7120 -400 0 0 {name=l162 lab=skip3}
C {devices/lab_pin.sym} 7160 -370 0 0 {name=l163 lab=skip_tie}
C {devices/lab_pin.sym} 7160 -400 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -180 0 0 {name=M42 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 6360 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6320 -210 0 0 {name=l165 lab=skip_tie}
C {devices/lab_pin.sym} 6280 -180 0 0 {name=l166 lab=skip1}
C {devices/lab_pin.sym} 6320 -150 0 0 {name=l167 lab=skip_tie_stack1}
C {devices/lab_pin.sym} 6320 -180 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 40 0 0 {name=M43 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 6780 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6740 10 0 0 {name=l169 lab=skip_tie_stack1}
C {devices/lab_pin.sym} 6700 40 0 0 {name=l170 lab=skip2}
C {devices/lab_pin.sym} 6740 70 0 0 {name=l171 lab=skip_tie_stack2}
C {devices/lab_pin.sym} 6740 40 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7140 260 0 0 {name=M44 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 2x} 7200 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7160 230 0 0 {name=l173 lab=skip_tie_stack2}
C {devices/lab_pin.sym} 7120 260 0 0 {name=l174 lab=skip3}
C {devices/lab_pin.sym} 7160 290 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 7160 260 0 0 {name=l176 lab=vss}
T {break-before-make: each pick waits for the other NMOS gates to fall} 0 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 60 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 670 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l178 lab=skip_tie}
C {devices/lab_pin.sym} 20 730 0 0 {name=l179 lab=pick_tie_stack1}
C {devices/lab_pin.sym} 20 700 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 920 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 480 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 890 0 0 {name=l181 lab=pick_tie_stack1}
C {devices/lab_pin.sym} 400 920 0 0 {name=l182 lab=drive_n1}
C {devices/lab_pin.sym} 440 950 0 0 {name=l183 lab=pick_tie_stack2}
C {devices/lab_pin.sym} 440 920 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1140 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 900 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 1110 0 0 {name=l185 lab=pick_tie_stack2}
C {devices/lab_pin.sym} 820 1140 0 0 {name=l186 lab=drive_n2}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l187 lab=pick_tie_stack3}
C {devices/lab_pin.sym} 860 1140 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1360 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 1320 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l189 lab=pick_tie_stack3}
C {devices/lab_pin.sym} 1240 1360 0 0 {name=l190 lab=drive_n3}
C {devices/lab_pin.sym} 1280 1390 0 0 {name=l191 lab=pick_tie}
C {devices/lab_pin.sym} 1280 1360 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 60 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l193 lab=pick_tie}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l194 lab=skip_tie}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1580 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 480 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 1550 0 0 {name=l197 lab=pick_tie}
C {devices/lab_pin.sym} 400 1580 0 0 {name=l198 lab=drive_n1}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 440 1580 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1580 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 900 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 1550 0 0 {name=l201 lab=pick_tie}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l202 lab=drive_n2}
C {devices/lab_pin.sym} 860 1610 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 860 1580 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1580 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 1320 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 1550 0 0 {name=l205 lab=pick_tie}
C {devices/lab_pin.sym} 1240 1580 0 0 {name=l206 lab=drive_n3}
C {devices/lab_pin.sym} 1280 1610 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1280 1580 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 920 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two PMOS gates} 1740 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 890 0 0 {name=l209 lab=drive_p_tie}
C {devices/lab_pin.sym} 1660 920 0 0 {name=l210 lab=pick_tie}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1700 920 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 700 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two PMOS gates} 1740 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l214 lab=pick_tie}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l215 lab=drive_p_tie}
C {devices/lab_pin.sym} 1700 700 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 920 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two NMOS gates and feedback} 2160 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 890 0 0 {name=l217 lab=drive_n_tie}
C {devices/lab_pin.sym} 2080 920 0 0 {name=l218 lab=drive_p_tie}
C {devices/lab_pin.sym} 2120 950 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 2120 920 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two NMOS gates and feedback} 2160 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l222 lab=drive_p_tie}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l223 lab=drive_n_tie}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 700 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 2580 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 670 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 2500 700 0 0 {name=l226 lab=skip1}
C {devices/lab_pin.sym} 2540 730 0 0 {name=l227 lab=pick1_stack1}
C {devices/lab_pin.sym} 2540 700 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 920 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 3000 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 890 0 0 {name=l229 lab=pick1_stack1}
C {devices/lab_pin.sym} 2920 920 0 0 {name=l230 lab=drive_n_tie}
C {devices/lab_pin.sym} 2960 950 0 0 {name=l231 lab=pick1_stack2}
C {devices/lab_pin.sym} 2960 920 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1140 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 3420 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 1110 0 0 {name=l233 lab=pick1_stack2}
C {devices/lab_pin.sym} 3340 1140 0 0 {name=l234 lab=drive_n2}
C {devices/lab_pin.sym} 3380 1170 0 0 {name=l235 lab=pick1_stack3}
C {devices/lab_pin.sym} 3380 1140 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1360 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 3840 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3800 1330 0 0 {name=l237 lab=pick1_stack3}
C {devices/lab_pin.sym} 3760 1360 0 0 {name=l238 lab=drive_n3}
C {devices/lab_pin.sym} 3800 1390 0 0 {name=l239 lab=pick1}
C {devices/lab_pin.sym} 3800 1360 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1580 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 2580 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 1550 0 0 {name=l241 lab=pick1}
C {devices/lab_pin.sym} 2500 1580 0 0 {name=l242 lab=skip1}
C {devices/lab_pin.sym} 2540 1610 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2540 1580 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1580 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 3000 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 1550 0 0 {name=l245 lab=pick1}
C {devices/lab_pin.sym} 2920 1580 0 0 {name=l246 lab=drive_n_tie}
C {devices/lab_pin.sym} 2960 1610 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2960 1580 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1580 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 3420 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 1550 0 0 {name=l249 lab=pick1}
C {devices/lab_pin.sym} 3340 1580 0 0 {name=l250 lab=drive_n2}
C {devices/lab_pin.sym} 3380 1610 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 3380 1580 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1580 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 3840 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3800 1550 0 0 {name=l253 lab=pick1}
C {devices/lab_pin.sym} 3760 1580 0 0 {name=l254 lab=drive_n3}
C {devices/lab_pin.sym} 3800 1610 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 3800 1580 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 920 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two PMOS gates} 4260 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4220 890 0 0 {name=l257 lab=drive_p1}
C {devices/lab_pin.sym} 4180 920 0 0 {name=l258 lab=pick1}
C {devices/lab_pin.sym} 4220 950 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 4220 920 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 700 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two PMOS gates} 4260 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4220 670 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 4180 700 0 0 {name=l262 lab=pick1}
C {devices/lab_pin.sym} 4220 730 0 0 {name=l263 lab=drive_p1}
C {devices/lab_pin.sym} 4220 700 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 920 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two NMOS gates and feedback} 4680 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4640 890 0 0 {name=l265 lab=drive_n1}
C {devices/lab_pin.sym} 4600 920 0 0 {name=l266 lab=drive_p1}
C {devices/lab_pin.sym} 4640 950 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 4640 920 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 700 0 0 {name=M68 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two NMOS gates and feedback} 4680 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4640 670 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 4600 700 0 0 {name=l270 lab=drive_p1}
C {devices/lab_pin.sym} 4640 730 0 0 {name=l271 lab=drive_n1}
C {devices/lab_pin.sym} 4640 700 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 700 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 5100 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5060 670 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 5020 700 0 0 {name=l274 lab=skip2}
C {devices/lab_pin.sym} 5060 730 0 0 {name=l275 lab=pick2_stack1}
C {devices/lab_pin.sym} 5060 700 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 920 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 5520 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5480 890 0 0 {name=l277 lab=pick2_stack1}
C {devices/lab_pin.sym} 5440 920 0 0 {name=l278 lab=drive_n_tie}
C {devices/lab_pin.sym} 5480 950 0 0 {name=l279 lab=pick2_stack2}
C {devices/lab_pin.sym} 5480 920 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 1140 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 5940 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5900 1110 0 0 {name=l281 lab=pick2_stack2}
C {devices/lab_pin.sym} 5860 1140 0 0 {name=l282 lab=drive_n1}
C {devices/lab_pin.sym} 5900 1170 0 0 {name=l283 lab=pick2_stack3}
C {devices/lab_pin.sym} 5900 1140 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1360 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 6360 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6320 1330 0 0 {name=l285 lab=pick2_stack3}
C {devices/lab_pin.sym} 6280 1360 0 0 {name=l286 lab=drive_n3}
C {devices/lab_pin.sym} 6320 1390 0 0 {name=l287 lab=pick2}
C {devices/lab_pin.sym} 6320 1360 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 1580 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 5100 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5060 1550 0 0 {name=l289 lab=pick2}
C {devices/lab_pin.sym} 5020 1580 0 0 {name=l290 lab=skip2}
C {devices/lab_pin.sym} 5060 1610 0 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 5060 1580 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 1580 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 5520 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5480 1550 0 0 {name=l293 lab=pick2}
C {devices/lab_pin.sym} 5440 1580 0 0 {name=l294 lab=drive_n_tie}
C {devices/lab_pin.sym} 5480 1610 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 5480 1580 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 1580 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 5940 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5900 1550 0 0 {name=l297 lab=pick2}
C {devices/lab_pin.sym} 5860 1580 0 0 {name=l298 lab=drive_n1}
C {devices/lab_pin.sym} 5900 1610 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 5900 1580 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1580 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 6360 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6320 1550 0 0 {name=l301 lab=pick2}
C {devices/lab_pin.sym} 6280 1580 0 0 {name=l302 lab=drive_n3}
C {devices/lab_pin.sym} 6320 1610 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 6320 1580 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 920 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two PMOS gates} 6780 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6740 890 0 0 {name=l305 lab=drive_p2}
C {devices/lab_pin.sym} 6700 920 0 0 {name=l306 lab=pick2}
C {devices/lab_pin.sym} 6740 950 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 6740 920 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 700 0 0 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two PMOS gates} 6780 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6740 670 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 6700 700 0 0 {name=l310 lab=pick2}
C {devices/lab_pin.sym} 6740 730 0 0 {name=l311 lab=drive_p2}
C {devices/lab_pin.sym} 6740 700 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7140 920 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two NMOS gates and feedback} 7200 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7160 890 0 0 {name=l313 lab=drive_n2}
C {devices/lab_pin.sym} 7120 920 0 0 {name=l314 lab=drive_p2}
C {devices/lab_pin.sym} 7160 950 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 7160 920 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7140 700 0 0 {name=M80 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two NMOS gates and feedback} 7200 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7160 670 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 7120 700 0 0 {name=l318 lab=drive_p2}
C {devices/lab_pin.sym} 7160 730 0 0 {name=l319 lab=drive_n2}
C {devices/lab_pin.sym} 7160 700 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7560 700 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 7620 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7580 670 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 7540 700 0 0 {name=l322 lab=skip3}
C {devices/lab_pin.sym} 7580 730 0 0 {name=l323 lab=pick3_stack1}
C {devices/lab_pin.sym} 7580 700 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7980 920 0 0 {name=M82 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 8040 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8000 890 0 0 {name=l325 lab=pick3_stack1}
C {devices/lab_pin.sym} 7960 920 0 0 {name=l326 lab=drive_n_tie}
C {devices/lab_pin.sym} 8000 950 0 0 {name=l327 lab=pick3_stack2}
C {devices/lab_pin.sym} 8000 920 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 1140 0 0 {name=M83 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 8460 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8420 1110 0 0 {name=l329 lab=pick3_stack2}
C {devices/lab_pin.sym} 8380 1140 0 0 {name=l330 lab=drive_n1}
C {devices/lab_pin.sym} 8420 1170 0 0 {name=l331 lab=pick3_stack3}
C {devices/lab_pin.sym} 8420 1140 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8820 1360 0 0 {name=M84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series} 8880 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8840 1330 0 0 {name=l333 lab=pick3_stack3}
C {devices/lab_pin.sym} 8800 1360 0 0 {name=l334 lab=drive_n2}
C {devices/lab_pin.sym} 8840 1390 0 0 {name=l335 lab=pick3}
C {devices/lab_pin.sym} 8840 1360 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7560 1580 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 7620 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7580 1550 0 0 {name=l337 lab=pick3}
C {devices/lab_pin.sym} 7540 1580 0 0 {name=l338 lab=skip3}
C {devices/lab_pin.sym} 7580 1610 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 7580 1580 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7980 1580 0 0 {name=M86 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 8040 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8000 1550 0 0 {name=l341 lab=pick3}
C {devices/lab_pin.sym} 7960 1580 0 0 {name=l342 lab=drive_n_tie}
C {devices/lab_pin.sym} 8000 1610 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 8000 1580 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1580 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 8460 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8420 1550 0 0 {name=l345 lab=pick3}
C {devices/lab_pin.sym} 8380 1580 0 0 {name=l346 lab=drive_n1}
C {devices/lab_pin.sym} 8420 1610 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 8420 1580 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8820 1580 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 8880 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8840 1550 0 0 {name=l349 lab=pick3}
C {devices/lab_pin.sym} 8800 1580 0 0 {name=l350 lab=drive_n2}
C {devices/lab_pin.sym} 8840 1610 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 8840 1580 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9240 920 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two PMOS gates} 9300 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 9260 890 0 0 {name=l353 lab=drive_p3}
C {devices/lab_pin.sym} 9220 920 0 0 {name=l354 lab=pick3}
C {devices/lab_pin.sym} 9260 950 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} 9260 920 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9240 700 0 0 {name=M90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two PMOS gates} 9300 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 9260 670 0 0 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 9220 700 0 0 {name=l358 lab=pick3}
C {devices/lab_pin.sym} 9260 730 0 0 {name=l359 lab=drive_p3}
C {devices/lab_pin.sym} 9260 700 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9660 920 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two NMOS gates and feedback} 9720 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 9680 890 0 0 {name=l361 lab=drive_n3}
C {devices/lab_pin.sym} 9640 920 0 0 {name=l362 lab=drive_p3}
C {devices/lab_pin.sym} 9680 950 0 0 {name=l363 lab=vss}
C {devices/lab_pin.sym} 9680 920 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9660 700 0 0 {name=M92 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two NMOS gates and feedback} 9720 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 9680 670 0 0 {name=l365 lab=vdd}
C {devices/lab_pin.sym} 9640 700 0 0 {name=l366 lab=drive_p3}
C {devices/lab_pin.sym} 9680 730 0 0 {name=l367 lab=drive_n3}
C {devices/lab_pin.sym} 9680 700 0 0 {name=l368 lab=vdd}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
sw_tg.sch  -  bottom-plate transmission gate
--------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -160 0 0 {name=pin1 lab=a}
C {devices/iopin.sym} -400 -130 0 0 {name=pin2 lab=b}
C {devices/ipin.sym} -400 -100 0 0 {name=pin3 lab=on}
C {devices/ipin.sym} -400 -70 0 0 {name=pin4 lab=onb}
C {devices/iopin.sym} -400 -40 0 0 {name=pin5 lab=vdd}
C {devices/iopin.sym} -400 -10 0 0 {name=pin6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {L 0.4 u: most conductance per gate area near vcm at ss_cold} 190 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=0.25u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=onb}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {W 6 u: TG worst 4.2 kohm at 0.59 V, ss_cold (sweep)} 190 150 0 0 0.15 0.15 {}

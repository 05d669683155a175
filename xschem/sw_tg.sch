v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
sw_tg.sch  -  bottom-plate transmission gate
--------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -120 0 1 {name=pin1 lab=a}
C {devices/iopin.sym} -100 120 0 1 {name=pin2 lab=b}
C {devices/ipin.sym} -100 0 0 0 {name=pin3 lab=on}
C {devices/ipin.sym} 300 0 0 1 {name=pin4 lab=onb}
C {devices/iopin.sym} -100 200 0 1 {name=pin5 lab=vdd}
C {devices/iopin.sym} -100 230 0 1 {name=pin6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 2 0 {name=M2 l=0.25u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -100 -120 20 -120 {}
N 20 -120 180 -120 {}
N 20 -120 20 -30 {}
N 180 -120 180 -30 {}
N -100 120 20 120 {}
N 20 120 180 120 {}
N 20 120 20 30 {}
N 180 120 180 30 {}
N -20 0 -100 0 {}
N 220 0 300 0 {}
N 20 0 60 0 {}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 lab=vss}
N 180 0 140 0 {}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 lab=vdd}
T {L 0.4 u: most conductance
per gate area near vcm
at ss_cold} -60 -230 0 0 0.2 0.2 {}
T {W 6 u: TG worst 4.2 kohm
at 0.59 V, ss_cold (sweep)} 160 -230 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
sw_n.sch  -  top-plate NMOS switch
--------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -160 0 0 {name=pin1 lab=a}
C {devices/iopin.sym} -400 -130 0 0 {name=pin2 lab=b}
C {devices/ipin.sym} -400 -100 0 0 {name=pin3 lab=on}
C {devices/iopin.sym} -400 -70 0 0 {name=pin4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {L 0.3 u: flat optimum of R times W. W 2.2 u: ff_hot is worst (vcmi 0.75 V)} 190 -10 0 0 0.15 0.15 {}

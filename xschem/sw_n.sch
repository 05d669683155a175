v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
sw_n.sch  -  top-plate NMOS switch
--------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -120 0 1 {name=pin1 lab=a}
C {devices/iopin.sym} -100 120 0 1 {name=pin2 lab=b}
C {devices/ipin.sym} -100 0 0 0 {name=pin3 lab=on}
C {devices/iopin.sym} -100 180 0 1 {name=pin4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -120 {}
N 20 -120 -100 -120 {}
N 20 30 20 120 {}
N 20 120 -100 120 {}
N -20 0 -100 0 {}
N 20 0 60 0 {}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 lab=vss}
T {L 0.3 u: flat optimum of R times W} 90 -40 0 0 0.2 0.2 {}
T {W 2.2 u: ff_hot is worst (vcmi 0.75 V)} 90 -20 0 0 0.2 0.2 {}

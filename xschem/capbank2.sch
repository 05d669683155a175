v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -300 0 0 0.3 0.3 {}
T {capbank2.sch  -  capacitors of integrator 2} -200 -270 0 0 0.3 0.3 {}
T {============================================================} -200 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -150 0 0 {name=p1 lab=ci2_pt}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=ci2_pb}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=ci2_nt}
C {devices/iopin.sym} -400 -90 0 0 {name=p4 lab=ci2_nb}
C {devices/iopin.sym} -400 -70 0 0 {name=p5 lab=c12_pt}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=c12_pb}
C {devices/iopin.sym} -400 -30 0 0 {name=p7 lab=c12_nt}
C {devices/iopin.sym} -400 -10 0 0 {name=p8 lab=c12_nb}
C {devices/iopin.sym} -400 10 0 0 {name=p9 lab=c32_pt}
C {devices/iopin.sym} -400 30 0 0 {name=p10 lab=c32_pb}
C {devices/iopin.sym} -400 50 0 0 {name=p11 lab=c32_nt}
C {devices/iopin.sym} -400 70 0 0 {name=p12 lab=c32_nb}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cci2_p model=cap_cmim w=47.295u l=47.295u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lci2pt lab=ci2_pt}
C {devices/lab_pin.sym} 0 30 0 0 {name=lci2pb lab=ci2_pb}
T {3.3631 pF, integrating, L2/k branch units} 20 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cci2_n model=cap_cmim w=47.295u l=47.295u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=lci2nt lab=ci2_nt}
C {devices/lab_pin.sym} 0 250 0 0 {name=lci2nb lab=ci2_nb}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Cc12_p model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=lc12pt lab=c12_pt}
C {devices/lab_pin.sym} 260 30 0 0 {name=lc12pb lab=c12_pb}
T {1.0000 pF, coupling from integrator 1} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=Cc12_n model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 0 {name=lc12nt lab=c12_nt}
C {devices/lab_pin.sym} 260 250 0 0 {name=lc12nb lab=c12_nb}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cc32_p model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=lc32pt lab=c32_pt}
C {devices/lab_pin.sym} 520 30 0 0 {name=lc32pb lab=c32_pb}
T {1.0000 pF, coupling from integrator 3} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=Cc32_n model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 0 {name=lc32nt lab=c32_nt}
C {devices/lab_pin.sym} 520 250 0 0 {name=lc32nb lab=c32_nb}

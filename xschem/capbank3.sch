v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -300 0 0 0.3 0.3 {}
T {capbank3.sch  -  capacitors of integrator 3} -200 -270 0 0 0.3 0.3 {}
T {============================================================} -200 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -150 0 0 {name=p1 lab=ci3_pt}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=ci3_pb}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=ci3_nt}
C {devices/iopin.sym} -400 -90 0 0 {name=p4 lab=ci3_nb}
C {devices/iopin.sym} -400 -70 0 0 {name=p5 lab=c23_pt}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=c23_pb}
C {devices/iopin.sym} -400 -30 0 0 {name=p7 lab=c23_nt}
C {devices/iopin.sym} -400 -10 0 0 {name=p8 lab=c23_nb}
C {devices/iopin.sym} -400 10 0 0 {name=p9 lab=ct3_pt}
C {devices/iopin.sym} -400 30 0 0 {name=p10 lab=ct3_pb}
C {devices/iopin.sym} -400 50 0 0 {name=p11 lab=ct3_nt}
C {devices/iopin.sym} -400 70 0 0 {name=p12 lab=ct3_nb}
C {devices/iopin.sym} -400 90 0 0 {name=p13 lab=cf3_pt}
C {devices/iopin.sym} -400 110 0 0 {name=p14 lab=cf3_pb}
C {devices/iopin.sym} -400 130 0 0 {name=p15 lab=cf3_nt}
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=cf3_nb}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cci3_p model=cap_cmim w=47.380u l=47.380u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lci3pt lab=ci3_pt}
C {devices/lab_pin.sym} 0 30 0 0 {name=lci3pb lab=ci3_pb}
T {3.3745 pF, integrating, (C3+C2)/k branch units} 20 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cci3_n model=cap_cmim w=47.380u l=47.380u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=lci3nt lab=ci3_nt}
C {devices/lab_pin.sym} 0 250 0 0 {name=lci3nb lab=ci3_nb}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Cc23_p model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=lc23pt lab=c23_pt}
C {devices/lab_pin.sym} 260 30 0 0 {name=lc23pb lab=c23_pb}
T {1.0000 pF, coupling from integrator 2} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=Cc23_n model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 0 {name=lc23nt lab=c23_nt}
C {devices/lab_pin.sym} 260 250 0 0 {name=lc23nb lab=c23_nb}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cct3_p model=cap_cmim w=25.895u l=25.895u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=lct3pt lab=ct3_pt}
C {devices/lab_pin.sym} 520 30 0 0 {name=lct3pb lab=ct3_pb}
T {1.0099 pF, load termination, fitted in the z-domain} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=Cct3_n model=cap_cmim w=25.895u l=25.895u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 0 {name=lct3nt lab=ct3_nt}
C {devices/lab_pin.sym} 520 250 0 0 {name=lct3nb lab=ct3_nb}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=Ccf3_p model=cap_cmim w=13.480u l=13.480u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=lcf3pt lab=cf3_pt}
C {devices/lab_pin.sym} 780 30 0 0 {name=lcf3pb lab=cf3_pb}
T {0.2747 pF, feedthrough, C2/k; zero pair} 800 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=Ccf3_n model=cap_cmim w=13.480u l=13.480u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 190 0 0 {name=lcf3nt lab=cf3_nt}
C {devices/lab_pin.sym} 780 250 0 0 {name=lcf3nb lab=cf3_nb}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -300 0 0 0.3 0.3 {}
T {capbank1.sch  -  capacitors of integrator 1} -200 -270 0 0 0.3 0.3 {}
T {============================================================} -200 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -150 0 0 {name=p1 lab=ci1_pt}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=ci1_pb}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=ci1_nt}
C {devices/iopin.sym} -400 -90 0 0 {name=p4 lab=ci1_nb}
C {devices/iopin.sym} -400 -70 0 0 {name=p5 lab=cin_pt}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=cin_pb}
C {devices/iopin.sym} -400 -30 0 0 {name=p7 lab=cin_nt}
C {devices/iopin.sym} -400 -10 0 0 {name=p8 lab=cin_nb}
C {devices/iopin.sym} -400 10 0 0 {name=p9 lab=ct1_pt}
C {devices/iopin.sym} -400 30 0 0 {name=p10 lab=ct1_pb}
C {devices/iopin.sym} -400 50 0 0 {name=p11 lab=ct1_nt}
C {devices/iopin.sym} -400 70 0 0 {name=p12 lab=ct1_nb}
C {devices/iopin.sym} -400 90 0 0 {name=p13 lab=c21_pt}
C {devices/iopin.sym} -400 110 0 0 {name=p14 lab=c21_pb}
C {devices/iopin.sym} -400 130 0 0 {name=p15 lab=c21_nt}
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=c21_nb}
C {devices/iopin.sym} -400 170 0 0 {name=p17 lab=cf1_pt}
C {devices/iopin.sym} -400 190 0 0 {name=p18 lab=cf1_pb}
C {devices/iopin.sym} -400 210 0 0 {name=p19 lab=cf1_nt}
C {devices/iopin.sym} -400 230 0 0 {name=p20 lab=cf1_nb}
C {devices/iopin.sym} -400 250 0 0 {name=p21 lab=ctest_pt}
C {devices/iopin.sym} -400 270 0 0 {name=p22 lab=ctest_pb}
C {devices/iopin.sym} -400 290 0 0 {name=p23 lab=ctest_nt}
C {devices/iopin.sym} -400 310 0 0 {name=p24 lab=ctest_nb}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cci1_p model=cap_cmim w=47.380u l=47.380u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lci1pt lab=ci1_pt}
C {devices/lab_pin.sym} 0 30 0 0 {name=lci1pb lab=ci1_pb}
T {3.3745 pF, integrating, (C1+C2)/k branch units} 20 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cci1_n model=cap_cmim w=47.380u l=47.380u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=lci1nt lab=ci1_nt}
C {devices/lab_pin.sym} 0 250 0 0 {name=lci1nb lab=ci1_nb}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Ccin_p model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=lcinpt lab=cin_pt}
C {devices/lab_pin.sym} 260 30 0 0 {name=lcinpb lab=cin_pb}
T {1.0000 pF, input, unit-resistance branch} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=Ccin_n model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 0 {name=lcinnt lab=cin_nt}
C {devices/lab_pin.sym} 260 250 0 0 {name=lcinnb lab=cin_nb}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cct1_p model=cap_cmim w=25.400u l=25.400u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=lct1pt lab=ct1_pt}
C {devices/lab_pin.sym} 520 30 0 0 {name=lct1pb lab=ct1_pb}
T {0.9718 pF, source termination, fitted in the z-domain} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=Cct1_n model=cap_cmim w=25.400u l=25.400u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 0 {name=lct1nt lab=ct1_nt}
C {devices/lab_pin.sym} 520 250 0 0 {name=lct1nb lab=ct1_nb}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=Cc21_p model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=lc21pt lab=c21_pt}
C {devices/lab_pin.sym} 780 30 0 0 {name=lc21pb lab=c21_pb}
T {1.0000 pF, coupling from integrator 2} 800 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=Cc21_n model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 190 0 0 {name=lc21nt lab=c21_nt}
C {devices/lab_pin.sym} 780 250 0 0 {name=lc21nb lab=c21_nb}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Ccf1_p model=cap_cmim w=13.480u l=13.480u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=lcf1pt lab=cf1_pt}
C {devices/lab_pin.sym} 1040 30 0 0 {name=lcf1pb lab=cf1_pb}
T {0.2747 pF, feedthrough, C2/k; zero pair} 1060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 220 0 0 {name=Ccf1_n model=cap_cmim w=13.480u l=13.480u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 190 0 0 {name=lcf1nt lab=cf1_nt}
C {devices/lab_pin.sym} 1040 250 0 0 {name=lcf1nb lab=cf1_nb}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cctest_p model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=lctestpt lab=ctest_pt}
C {devices/lab_pin.sym} 1300 30 0 0 {name=lctestpb lab=ctest_pb}
T {1.0000 pF, test charge step, one input branch} 1320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=Cctest_n model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 0 {name=lctestnt lab=ctest_nt}
C {devices/lab_pin.sym} 1300 250 0 0 {name=lctestnb lab=ctest_nb}

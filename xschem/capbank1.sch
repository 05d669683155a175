v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -420 0 0 0.3 0.3 {}
T {capbank1.sch  -  capacitors of integrator 1} -200 -390 0 0 0.3 0.3 {}
T {============================================================} -200 -360 0 0 0.3 0.3 {}
T {unit 8.11 um square, 99.96 fF; every rectangle has the unit's perimeter per area} -200 -290 0 0 0.2 0.2 {}
T {copies made with m share one mismatch draw, so capacitor mismatch is the model's job} -200 -265 0 0 0.2 0.2 {}
T {p half above, n half mirrored below; top plates (c0) to the virtual-ground side} -200 -240 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -60 2 0 {name=p_ci1_pt lab=ci1_pt}
C {devices/iopin.sym} 0 60 2 0 {name=p_ci1_pb lab=ci1_pb}
C {devices/iopin.sym} 0 320 2 0 {name=p_ci1_nt lab=ci1_nt}
C {devices/iopin.sym} 0 200 2 0 {name=p_ci1_nb lab=ci1_nb}
C {devices/iopin.sym} 600 -60 2 0 {name=p_cin_pt lab=cin_pt}
C {devices/iopin.sym} 600 60 2 0 {name=p_cin_pb lab=cin_pb}
C {devices/iopin.sym} 600 320 2 0 {name=p_cin_nt lab=cin_nt}
C {devices/iopin.sym} 600 200 2 0 {name=p_cin_nb lab=cin_nb}
C {devices/iopin.sym} 1200 -60 2 0 {name=p_ct1_pt lab=ct1_pt}
C {devices/iopin.sym} 1200 60 2 0 {name=p_ct1_pb lab=ct1_pb}
C {devices/iopin.sym} 1200 320 2 0 {name=p_ct1_nt lab=ct1_nt}
C {devices/iopin.sym} 1200 200 2 0 {name=p_ct1_nb lab=ct1_nb}
C {devices/iopin.sym} 1800 -60 2 0 {name=p_c21_pt lab=c21_pt}
C {devices/iopin.sym} 1800 60 2 0 {name=p_c21_pb lab=c21_pb}
C {devices/iopin.sym} 1800 320 2 0 {name=p_c21_nt lab=c21_nt}
C {devices/iopin.sym} 1800 200 2 0 {name=p_c21_nb lab=c21_nb}
C {devices/iopin.sym} 2400 -60 2 0 {name=p_cf1_pt lab=cf1_pt}
C {devices/iopin.sym} 2400 60 2 0 {name=p_cf1_pb lab=cf1_pb}
C {devices/iopin.sym} 2400 320 2 0 {name=p_cf1_nt lab=cf1_nt}
C {devices/iopin.sym} 2400 200 2 0 {name=p_cf1_nb lab=cf1_nb}
C {devices/iopin.sym} 3000 -60 2 0 {name=p_ctest_pt lab=ctest_pt}
C {devices/iopin.sym} 3000 60 2 0 {name=p_ctest_pb lab=ctest_pb}
C {devices/iopin.sym} 3000 320 2 0 {name=p_ctest_nt lab=ctest_nt}
C {devices/iopin.sym} 3000 200 2 0 {name=p_ctest_nb lab=ctest_nb}
T {3.3745 pF, integrating, (C1 + C2)/k of a branch: 32 units + 4.91 x 23.38 um (1.745 units)} 0 -150 0 0 0.15 0.15 {}
N 0 -60 180 -60 {lab=ci1_pt}
N 0 60 180 60 {lab=ci1_pb}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=Cci1_pu model=cap_cmim w=8.11u l=8.11u m=32 spiceprefix=X}
N 60 -60 60 -30 {lab=ci1_pt}
N 60 60 60 30 {lab=ci1_pb}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=Cci1_pr model=cap_cmim w=4.91u l=23.38u m=1 spiceprefix=X}
N 180 -60 180 -30 {lab=ci1_pt}
N 180 60 180 30 {lab=ci1_pb}
N 0 320 180 320 {lab=ci1_nt}
N 0 200 180 200 {lab=ci1_nb}
C {sg13g2_pr/cap_cmim.sym} 60 260 2 1 {name=Cci1_nu model=cap_cmim w=8.11u l=8.11u m=32 spiceprefix=X}
N 60 320 60 290 {lab=ci1_nt}
N 60 200 60 230 {lab=ci1_nb}
C {sg13g2_pr/cap_cmim.sym} 180 260 2 1 {name=Cci1_nr model=cap_cmim w=4.91u l=23.38u m=1 spiceprefix=X}
N 180 320 180 290 {lab=ci1_nt}
N 180 200 180 230 {lab=ci1_nb}
T {1.0000 pF, input, unit-resistance branch: 10 units} 600 -150 0 0 0.15 0.15 {}
N 600 -60 660 -60 {lab=cin_pt}
N 600 60 660 60 {lab=cin_pb}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=Ccin_pu model=cap_cmim w=8.11u l=8.11u m=10 spiceprefix=X}
N 660 -60 660 -30 {lab=cin_pt}
N 660 60 660 30 {lab=cin_pb}
N 600 320 660 320 {lab=cin_nt}
N 600 200 660 200 {lab=cin_nb}
C {sg13g2_pr/cap_cmim.sym} 660 260 2 1 {name=Ccin_nu model=cap_cmim w=8.11u l=8.11u m=10 spiceprefix=X}
N 660 320 660 290 {lab=cin_nt}
N 660 200 660 230 {lab=cin_nb}
T {0.9718 pF, source termination, fitted in the z-domain: 8 units + 4.92 x 22.97 um (1.718 units)} 1200 -150 0 0 0.15 0.15 {}
N 1200 -60 1380 -60 {lab=ct1_pt}
N 1200 60 1380 60 {lab=ct1_pb}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=Cct1_pu model=cap_cmim w=8.11u l=8.11u m=8 spiceprefix=X}
N 1260 -60 1260 -30 {lab=ct1_pt}
N 1260 60 1260 30 {lab=ct1_pb}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=Cct1_pr model=cap_cmim w=4.92u l=22.97u m=1 spiceprefix=X}
N 1380 -60 1380 -30 {lab=ct1_pt}
N 1380 60 1380 30 {lab=ct1_pb}
N 1200 320 1380 320 {lab=ct1_nt}
N 1200 200 1380 200 {lab=ct1_nb}
C {sg13g2_pr/cap_cmim.sym} 1260 260 2 1 {name=Cct1_nu model=cap_cmim w=8.11u l=8.11u m=8 spiceprefix=X}
N 1260 320 1260 290 {lab=ct1_nt}
N 1260 200 1260 230 {lab=ct1_nb}
C {sg13g2_pr/cap_cmim.sym} 1380 260 2 1 {name=Cct1_nr model=cap_cmim w=4.92u l=22.97u m=1 spiceprefix=X}
N 1380 320 1380 290 {lab=ct1_nt}
N 1380 200 1380 230 {lab=ct1_nb}
T {1.0000 pF, coupling from integrator 2, one branch: 10 units} 1800 -150 0 0 0.15 0.15 {}
N 1800 -60 1860 -60 {lab=c21_pt}
N 1800 60 1860 60 {lab=c21_pb}
C {sg13g2_pr/cap_cmim.sym} 1860 0 0 0 {name=Cc21_pu model=cap_cmim w=8.11u l=8.11u m=10 spiceprefix=X}
N 1860 -60 1860 -30 {lab=c21_pt}
N 1860 60 1860 30 {lab=c21_pb}
N 1800 320 1860 320 {lab=c21_nt}
N 1800 200 1860 200 {lab=c21_nb}
C {sg13g2_pr/cap_cmim.sym} 1860 260 2 1 {name=Cc21_nu model=cap_cmim w=8.11u l=8.11u m=10 spiceprefix=X}
N 1860 320 1860 290 {lab=c21_nt}
N 1860 200 1860 230 {lab=c21_nb}
T {0.2747 pF, feedthrough from integrator 3, C2/k: 1 units + 4.89 x 23.50 um (1.747 units)} 2400 -150 0 0 0.15 0.15 {}
N 2400 -60 2580 -60 {lab=cf1_pt}
N 2400 60 2580 60 {lab=cf1_pb}
C {sg13g2_pr/cap_cmim.sym} 2460 0 0 0 {name=Ccf1_pu model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 2460 -60 2460 -30 {lab=cf1_pt}
N 2460 60 2460 30 {lab=cf1_pb}
C {sg13g2_pr/cap_cmim.sym} 2580 0 0 0 {name=Ccf1_pr model=cap_cmim w=4.89u l=23.50u m=1 spiceprefix=X}
N 2580 -60 2580 -30 {lab=cf1_pt}
N 2580 60 2580 30 {lab=cf1_pb}
N 2400 320 2580 320 {lab=cf1_nt}
N 2400 200 2580 200 {lab=cf1_nb}
C {sg13g2_pr/cap_cmim.sym} 2460 260 2 1 {name=Ccf1_nu model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 2460 320 2460 290 {lab=cf1_nt}
N 2460 200 2460 230 {lab=cf1_nb}
C {sg13g2_pr/cap_cmim.sym} 2580 260 2 1 {name=Ccf1_nr model=cap_cmim w=4.89u l=23.50u m=1 spiceprefix=X}
N 2580 320 2580 290 {lab=cf1_nt}
N 2580 200 2580 230 {lab=cf1_nb}
T {1.0000 pF, test charge step, one branch: 10 units} 3000 -150 0 0 0.15 0.15 {}
N 3000 -60 3060 -60 {lab=ctest_pt}
N 3000 60 3060 60 {lab=ctest_pb}
C {sg13g2_pr/cap_cmim.sym} 3060 0 0 0 {name=Cctest_pu model=cap_cmim w=8.11u l=8.11u m=10 spiceprefix=X}
N 3060 -60 3060 -30 {lab=ctest_pt}
N 3060 60 3060 30 {lab=ctest_pb}
N 3000 320 3060 320 {lab=ctest_nt}
N 3000 200 3060 200 {lab=ctest_nb}
C {sg13g2_pr/cap_cmim.sym} 3060 260 2 1 {name=Cctest_nu model=cap_cmim w=8.11u l=8.11u m=10 spiceprefix=X}
N 3060 320 3060 290 {lab=ctest_nt}
N 3060 200 3060 230 {lab=ctest_nb}

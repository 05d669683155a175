* two-finger amplifier cell, written here in the form Magic extracts
.subckt amp in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=1u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=1u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=1u pre_layout=0
X3 out out out out sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=2u l=1u pre_layout=0
X4 out vss vdd vdd sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=2u l=0.5u pre_layout=0
Cw0 in out 1.5e-15
.ends amp

* its schematic
.subckt amp in out vdd vss
XMN out in vss vss sg13_lv_nmos w=6u l=1u ng=2 m=1
XMP out vss vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends amp

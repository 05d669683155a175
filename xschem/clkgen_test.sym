v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -200 130 -200 {}
L 4 -130 200 130 200 {}
L 4 -130 -200 -130 200 {}
L 4 130 -200 130 200 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 135 -220 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=clk_buf dir=in}
L 4 -150 -180 -130 -180 {}
T {clk_buf} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=clk_bar dir=in}
L 4 -150 -160 -130 -160 {}
T {clk_bar} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=step dir=in}
L 4 -150 -140 -130 -140 {}
T {step} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=held dir=in}
L 4 -150 -120 -130 -120 {}
T {held} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=p1b dir=in}
L 4 -150 -100 -130 -100 {}
T {p1b} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=p1eb dir=in}
L 4 -150 -80 -130 -80 {}
T {p1eb} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=p2b dir=in}
L 4 -150 -60 -130 -60 {}
T {p2b} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=p2e dir=in}
L 4 -150 -40 -130 -40 {}
T {p2e} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=t1 dir=out}
L 4 130 -180 150 -180 {}
T {t1} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=t1b dir=out}
L 4 130 -160 150 -160 {}
T {t1b} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=t2 dir=out}
L 4 130 -140 150 -140 {}
T {t2} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=t2b dir=out}
L 4 130 -120 150 -120 {}
T {t2b} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=t1e dir=out}
L 4 130 -100 150 -100 {}
T {t1e} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=t2e dir=out}
L 4 130 -80 150 -80 {}
T {t2e} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=hd dir=out}
L 4 130 -60 150 -60 {}
T {hd} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=hdb dir=out}
L 4 130 -40 150 -40 {}
T {hdb} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=vdd dir=inout}
L 4 -150 160 -130 160 {}
T {vdd} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vss dir=inout}
L 4 -150 180 -130 180 {}
T {vss} -125 176 0 0 0.2 0.2 {}

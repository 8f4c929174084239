v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
L 4 -100 -160 -80 -160 {}
T {iref} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=iref dir=in}
L 4 -100 -140 -80 -140 {}
T {d0} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=d0 dir=in}
L 4 -100 -120 -80 -120 {}
T {d1} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=d1 dir=in}
L 4 -100 -100 -80 -100 {}
T {d2} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=d2 dir=in}
L 4 -100 -80 -80 -80 {}
T {d3} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=d3 dir=in}
L 4 -100 -60 -80 -60 {}
T {ibb1} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibb1 dir=out}
L 4 -100 -40 -80 -40 {}
T {ibb2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibb2 dir=out}
L 4 -100 -20 -80 -20 {}
T {ib1} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ib1 dir=out}
L 4 80 -160 100 -160 {}
T {ib2} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=ib2 dir=out}
L 4 80 -140 100 -140 {}
T {ibr1} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=ibr1 dir=out}
L 4 80 -120 100 -120 {}
T {ibr2} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ibr2 dir=out}
L 4 80 -100 100 -100 {}
T {en} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=en dir=in}
L 4 80 -80 100 -80 {}
T {enb} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=enb dir=in}
L 4 80 -60 100 -60 {}
T {kick} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=kick dir=in}
L 4 80 -40 100 -40 {}
T {vdd} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
L 4 80 -20 100 -20 {}
T {vss} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
T {@symname} -30 185 0 0 0.2 0.2 {}
T {@name} -30 -205 0 0 0.2 0.2 {}

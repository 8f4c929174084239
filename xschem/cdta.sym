v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=p dir=in}
L 4 -100 -140 -80 -140 {}
T {p} -75 -145 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=n dir=in}
L 4 -100 -120 -80 -120 {}
T {n} -75 -125 0 0 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=z dir=inout}
L 4 80 -140 100 -140 {}
T {z} 75 -145 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=x1 dir=out}
L 4 80 -100 100 -100 {}
T {x1} 75 -105 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=x2 dir=out}
L 4 80 -80 100 -80 {}
T {x2} 75 -85 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=x3 dir=out}
L 4 80 -60 100 -60 {}
T {x3} 75 -65 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ib dir=in}
L 4 -100 -60 -80 -60 {}
T {ib} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibb dir=in}
L 4 -100 -40 -80 -40 {}
T {ibb} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibr dir=in}
L 4 -100 -20 -80 -20 {}
T {ibr} -75 -25 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 4 -100 40 -80 40 {}
T {en} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=enb dir=in}
L 4 -100 60 -80 60 {}
T {enb} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=kick dir=in}
L 4 -100 80 -80 80 {}
T {kick} -75 75 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
L 4 80 120 100 120 {}
T {vdd} 75 115 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 4 80 140 100 140 {}
T {vss} 75 135 0 1 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.3 0.3 {}
T {@name} -30 -185 0 0 0.2 0.2 {}

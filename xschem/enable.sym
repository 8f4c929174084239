v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
T {en} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=in}
L 4 -100 -40 -80 -40 {}
T {en_i} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en_i dir=out}
L 4 -100 -20 -80 -20 {}
T {enb_i} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=enb_i dir=out}
L 4 80 -60 100 -60 {}
T {kick} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=kick dir=out}
L 4 80 -40 100 -40 {}
T {vdd} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
L 4 80 -20 100 -20 {}
T {vss} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -105 0 0 0.2 0.2 {}

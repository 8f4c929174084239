v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 130 80 130 {}
L 4 -80 -70 -80 130 {}
L 4 80 -70 80 130 {}
L 4 -100 -50 -80 -50 {}
T {z} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=z dir=in}
L 4 80 -50 100 -50 {}
T {x1} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=x1 dir=out}
L 4 80 -30 100 -30 {}
T {x2} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=x2 dir=out}
L 4 80 -10 100 -10 {}
T {x3} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=x3 dir=out}
L 4 -100 -30 -80 -30 {}
T {ibb} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ibb dir=in}
L 4 -100 -10 -80 -10 {}
T {ibr} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ibr dir=in}
L 4 -100 10 -80 10 {}
T {en} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
L 4 -100 30 -80 30 {}
T {enb} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=enb dir=in}
L 4 -100 50 -80 50 {}
T {kick} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=kick dir=in}
L 4 80 10 100 10 {}
T {vdd} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
L 4 80 30 100 30 {}
T {vss} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
L 4 80 50 100 50 {}
T {fbo_d} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=fbo_d dir=inout}
L 4 80 70 100 70 {}
T {fbo_g} 75 64 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=fbo_g dir=inout}
L 4 80 90 100 90 {}
T {fbv_d} 75 84 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=fbv_d dir=inout}
L 4 80 110 100 110 {}
T {fbv_g} 75 104 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=fbv_g dir=inout}
T {@symname} -60 110 0 0 0.2 0.2 {}
T {@name} -30 -95 0 0 0.2 0.2 {}

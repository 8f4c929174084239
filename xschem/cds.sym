v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 -60 150 60 150 {}
L 4 -60 -150 -60 150 {}
L 4 60 -150 60 150 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=p dir=inout}
L 4 -80 -130 -60 -130 {}
T {p} -55 -136 0 0 0.15 0.15 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=n dir=inout}
L 4 -80 -110 -60 -110 {}
T {n} -55 -116 0 0 0.15 0.15 {}
B 5 77.5 -132.5 82.5 -127.5 {name=z dir=out}
L 4 60 -130 80 -130 {}
T {z} 55 -136 0 1 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=ib dir=in}
L 4 -80 -90 -60 -90 {}
T {ib} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=en dir=in}
L 4 -80 -70 -60 -70 {}
T {en} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=enb dir=in}
L 4 -80 -50 -60 -50 {}
T {enb} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=kick dir=in}
L 4 -80 -30 -60 -30 {}
T {kick} -55 -36 0 0 0.15 0.15 {}
B 5 77.5 -112.5 82.5 -107.5 {name=vdd dir=inout}
L 4 60 -110 80 -110 {}
T {vdd} 55 -116 0 1 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=vss dir=inout}
L 4 60 -90 80 -90 {}
T {vss} 55 -96 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=fbp_d dir=out}
L 4 60 -70 80 -70 {}
T {fbp_d} 55 -76 0 1 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=fbp_g dir=in}
L 4 -80 -10 -60 -10 {}
T {fbp_g} -55 -16 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=fbn_d dir=out}
L 4 60 -50 80 -50 {}
T {fbn_d} 55 -56 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=fbn_g dir=in}
L 4 -80 10 -60 10 {}
T {fbn_g} -55 4 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=fby_d dir=out}
L 4 60 30 80 30 {}
T {fby_d} 55 24 0 1 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=fby_g dir=in}
L 4 -80 30 -60 30 {}
T {fby_g} -55 24 0 0 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=fba_d dir=out}
L 4 60 50 80 50 {}
T {fba_d} 55 44 0 1 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=fba_g dir=in}
L 4 -80 50 -60 50 {}
T {fba_g} -55 44 0 0 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=hold dir=out}
L 4 60 70 80 70 {}
T {hold} 55 64 0 1 0.15 0.15 {}
T {@symname} -30 -180 0 0 0.2 0.2 {}
T {@name} -30 155 0 0 0.2 0.2 {}

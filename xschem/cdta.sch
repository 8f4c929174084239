v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CDTA: the current-differencing stage (cds) and the linear transconductor (lgm), joined at z.} -200 -330 0 0 0.3 0.3 {}
T {v(p) = v(n) = vg; iz = ip - in (out of z into the integrating capacitor); ix = Gm (vz - zref) out of each x.} -200 -300 0 0 0.2 0.2 {}
T {fbp and fbn close the two virtual-ground loops of cds, fby its y regulation loop and fba its a-node follower loop: the loop benches break them here to probe the loop gain.} -200 -280 0 0 0.2 0.2 {}
T {fbo and fbv close lgm's output-mirror loop and its vc self-cascode loop: the lgm_loops bench breaks them the same way.} -200 -240 0 0 0.2 0.2 {}
T {hold: cds's wake hold (kick, then its wake timer) drives lgm's kick pin, so z is released with cds's bias up.} -200 -220 0 0 0.2 0.2 {}
T {z carries no estimated wire load: the drawn cell's extraction carries the real one (the filter's runs on this schematic lack it).} -200 -260 0 0 0.2 0.2 {}
C {cds.sym} 0 0 0 0 {name=xd}
C {lgm.sym} 400 0 0 0 {name=xg}
C {lab_pin.sym} -80 -130 0 0 {name=l1 lab=p}
C {lab_pin.sym} -80 -110 0 0 {name=l2 lab=n}
C {lab_pin.sym} 80 -130 0 1 {name=l3 lab=z}
C {lab_pin.sym} -80 -90 0 0 {name=l4 lab=ib}
C {lab_pin.sym} -80 -70 0 0 {name=l5 lab=en}
C {lab_pin.sym} -80 -50 0 0 {name=l6 lab=enb}
C {lab_pin.sym} -80 -30 0 0 {name=l7 lab=kick}
C {lab_pin.sym} 80 -110 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 80 -90 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 -70 0 1 {name=l10 lab=fbp}
C {lab_pin.sym} -80 -10 0 0 {name=l11 lab=fbp}
C {lab_pin.sym} 80 -50 0 1 {name=l12 lab=fbn}
C {lab_pin.sym} -80 10 0 0 {name=l13 lab=fbn}
C {lab_pin.sym} 80 30 0 1 {name=l25 lab=fby}
C {lab_pin.sym} -80 30 0 0 {name=l26 lab=fby}
C {lab_pin.sym} 80 50 0 1 {name=l27 lab=fba}
C {lab_pin.sym} -80 50 0 0 {name=l28 lab=fba}
C {lab_pin.sym} 80 70 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 300 -50 0 0 {name=l14 lab=z}
C {lab_pin.sym} 500 -50 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 500 -30 0 1 {name=l16 lab=x2}
C {lab_pin.sym} 500 -10 0 1 {name=l17 lab=x3}
C {lab_pin.sym} 300 -30 0 0 {name=l18 lab=ibb}
C {lab_pin.sym} 300 -10 0 0 {name=l19 lab=ibr}
C {lab_pin.sym} 300 10 0 0 {name=l20 lab=en}
C {lab_pin.sym} 300 30 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 300 50 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 500 10 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 500 50 0 1 {name=l25 lab=fbo}
C {lab_pin.sym} 500 70 0 1 {name=l26 lab=fbo}
C {lab_pin.sym} 500 90 0 1 {name=l27 lab=fbv}
C {lab_pin.sym} 500 110 0 1 {name=l28 lab=fbv}
C {ipin.sym} -300 200 0 0 {name=p1 lab=p}
C {ipin.sym} -300 220 0 0 {name=p2 lab=n}
C {iopin.sym} -300 240 0 0 {name=p3 lab=z}
C {opin.sym} -300 260 0 0 {name=p4 lab=x1}
C {opin.sym} -300 280 0 0 {name=p5 lab=x2}
C {opin.sym} -300 300 0 0 {name=p6 lab=x3}
C {ipin.sym} -300 320 0 0 {name=p7 lab=ib}
C {ipin.sym} -300 340 0 0 {name=p8 lab=ibb}
C {ipin.sym} -300 360 0 0 {name=p9 lab=ibr}
C {ipin.sym} -300 380 0 0 {name=p10 lab=en}
C {ipin.sym} -300 400 0 0 {name=p11 lab=enb}
C {ipin.sym} -300 420 0 0 {name=p12 lab=kick}
C {iopin.sym} -300 440 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 460 0 0 {name=p14 lab=vss}

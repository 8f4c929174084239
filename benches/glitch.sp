* glitch: a 30 ns low pulse on en while a 10 MHz, 10 uA tone runs at mid code; re-settling after en returns
.param code=8 dip=1
.include build/xschem/cdta.spice
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0 sin(0 10u 10meg)
* en: high, falls at 600 ns, rises again 30 ns later (1 ns edges through the fixture's 1 kohm); dip=0 holds it high
ven ens 0 pwl(0 {vdd} 600n {vdd} 601n {vdd*(1-dip)} 630n {vdd*(1-dip)} 631n {vdd})
.control
* vret: the rest of `in` from an enabled operating point
op
let vr = v(in)
echo "vret_v = $&vr"
alterparam vret_v = $&vr
* steady: the same deck with en held high gives the final amplitude
alterparam dip = 0
reset
tran 0.1n 1.5u 0 0.5n
let ibp = (v(bp) - v(vload)) / 500
wrdata steady.dat ibp
destroy all
* glitch: from the enabled operating point, 600 ns of tone, then the pulse; meas.wake times from 630.5 ns
alterparam dip = 1
reset
tran 0.1n 1.5u 0 0.5n
let ibp = (v(bp) - v(vload)) / 500
let iret = (v(vret) - v(in)) / 2000
wrdata wake.dat ibp iret
.endc
.end

* hd3: a 2 MHz tone of 10 uA peak at `in`, mid code, from an enabled operating point; 4 us, of which the last
* 4 whole periods (2 us) are transformed by meas.hd3 for the third harmonic of the lp output current.
.param code=8
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0 sin(0 10u 2meg)
ven ens 0 dc {vdd}
.control
op
let vr = v(in)
echo "vret_v = $&vr"
alterparam vret_v = $&vr
reset
tran 0.1n 4u 0 0.5n
let ilp = (v(lp) - v(vload)) / 500
wrdata hd3.dat ilp
.endc
.end

* mid: band-pass Q at mid code (d3..d0 = 1000), AC
* An enabled operating point sets vret; AC from 0.5 to 60 MHz, 400 points a decade; |bp / iin| and |lp / iin|
* go to mid.dat, and meas.mid gives f0, Q = f0 / (-3 dB bandwidth of bp) and the peak.
.param code=8
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0 ac 1
ven ens 0 dc {vdd}
.control
op
let vr = v(in)
alter vret dc = $&vr
op
let vr = v(in)
let vz1 = v(xdut.z1)
let vz2 = v(xdut.z2)
echo "vret_v = $&vr"
echo "z1_v = $&vz1"
echo "z2_v = $&vz2"
ac dec 400 0.5meg 60meg
let hbp = v(bp) / 500
let hlp = v(lp) / 500
wrdata mid.dat mag(hbp) mag(hlp)
.endc
.end

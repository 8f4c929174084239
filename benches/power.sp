* power: supply power at code 15, enabled, no tone; mean of the vdd source's current over 0.2 to 1 us of a
* transient from the enabled operating point, times vdd. The 10 uA reference comes from its own supply and is
* not counted.
.param code=15
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0
ven ens 0 dc {vdd}
.control
op
let vr = v(in)
alterparam vret_v = $&vr
reset
tran 1n 1u 0 2n
meas tran iavg avg i(vdd) from=200n to=1u
let p = -iavg * v(vdd)[0] * 1e3
echo "p_top_mw = $&p"
.endc
.end

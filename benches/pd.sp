* pd: supply current in power-down (en low), from a transient: mean of the vdd source's current over 0.2 to 1 us,
* mid code, with the reference source still pushing its 10 uA into iref (steered to vss inside).
.param code=8
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0
ven ens 0 dc 0
.control
tran 1n 1u 0 2n
meas tran iavg avg i(vdd) from=200n to=1u
let idd = -iavg * 1e6
echo "idd_ua = $&idd"
.endc
.end

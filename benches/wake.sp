* wake: a 10 MHz, 10 uA tone is running at `in`; `en` rises at 200 ns with a 1 ns edge (through 1 kohm), mid code.
* 1. An enabled operating point gives the rest voltage of `in`; vret is set to it (alterparam).
* 2. steady: a transient from that enabled operating point, same tone and code, 1.5 us; its last whole periods
*    give the final amplitude (second plan review, case 1: never the end of a wake-up run that may still drift).
* 3. wake: a transient from power-down (en low at t = 0), 1.4 us; bp and the current in the source's 2 kohm.
* meas.wake prints settle_ns from the middle of the edge (200.5 ns), bp_gain_db, final_ua and iret_peak_ua.
.param code=8 en0=1
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0 sin(0 10u 10meg)
ven ens 0 pwl(0 {vdd*en0} 200n {vdd*en0} 201n {vdd})
.control
op
let vr = v(in)
echo "vret_v = $&vr"
alterparam vret_v = $&vr
reset
tran 0.1n 1.5u 0 0.5n
let ibp = (v(bp) - v(vload)) / 500
wrdata steady.dat ibp
destroy all
alterparam en0 = 0
reset
tran 0.1n 1.4u 0 0.5n
let ibp = (v(bp) - v(vload)) / 500
let iret = (v(vret) - v(in)) / 2000
wrdata wake.dat ibp iret
.endc
.end

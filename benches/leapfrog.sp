* leapfrog: the sixth-order leapfrog low-pass at codes 0, 8 and 15, AC, at the corner's supply and temperature
* The fixture is the biquad's (benches/fixture.inc) for the leapfrog's pins: the input current source with
* 2 kohm || 1 pF returned to vret, lp into 500 ohm || 0.5 pF to 0.6 V, the references, code and enable through
* 1 kohm. An enabled operating point at code 0 sets vret to the rest of `in` (vg, which no code moves: the same
* to 10 uV at codes 0, 8 and 15 at tt, ss_cold and ff_hot) and gives the supply power at code 0; then, for each
* code (alterparam, reset), AC from 0.1 to 60 MHz, 20 points a decade (the ladder's |H| is smooth: the post
* interpolates), |lp / iin| into leapfrog_cN.dat. meas.leapfrog gives the -3 dB frequency, the peaking above DC
* and the attenuation at twice the -3 dB frequency, and refuses a run whose operating point fell back to a
* transient. Four operating points in all, with the default solver: KLU halved them at tt but failed the AC's
* operating point at ss_cold, code 0 (a transient op). At ss_cold the op at code 15 needs source stepping, which
* is why the op for vret is at code 0 (with it at code 15 too, ss_cold took 8.3 minutes).
.param code=0
.include spice/leapfrog.spice
xdut in lp iref en d0 d1 d2 d3 vdd 0 leapfrog
vdd vdd 0 {vdd}

* Input: the mixer's output as an ideal current source in parallel with 2 kohm and 1 pF, returned to vret, which
* is set to the rest voltage of `in` from an enabled operating point, so no DC flows in the 2 kohm.
rsrc in vret 2k noisy=0
csrc in vret 1p
.param vret_v=0.25
vret vret 0 dc {vret_v}
iin vret in dc 0 ac 1

* Output: 500 ohm || 0.5 pF to 0.6 V; the output current is the resistor's, (v(lp) - 0.6 V) / 500 ohm.
rlp lp vload 500 noisy=0
clp lp vload 0.5p
vload vload 0 0.6

* Reference: the shared iref node takes one 10 uA a tdac, three sources as the biquad's (each on the 1.2 V
* reference supply with 10 Mohm across it).
vrs vrs 0 1.2
iiref1 vrs iref 10u
rrs1 vrs iref 10meg noisy=0
iiref2 vrs iref 10u
rrs2 vrs iref 10meg noisy=0
iiref3 vrs iref 10u
rrs3 vrs iref 10meg noisy=0

* Logic drives through 1 kohm each: enable high, the code bits CMOS levels of `code`.
ven ens 0 dc {vdd}
ren ens en 1k
vd0 d0s 0 dc {vdd*(code%2)}
vd1 d1s 0 dc {vdd*(floor(code/2)%2)}
vd2 d2s 0 dc {vdd*(floor(code/4)%2)}
vd3 d3s 0 dc {vdd*(floor(code/8)%2)}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k

.control
set num_threads=1
alterparam code = 0
reset
op
let vr = v(in)
let pw = -i(vdd) * v(vdd) * 1e3
echo "vret_v = $&vr"
echo "power_c0_mw = $&pw"
alterparam vret_v = $&vr
foreach code 0 8 15
  alterparam code = $code
  reset
  ac dec 20 0.1meg 60meg
  let hlp = v(lp) / 500
  set fname = leapfrog_c{$code}.dat
  wrdata $fname mag(hlp)
  destroy all
end
.endc
.end

* Filter bench fixture, after the plan's bench conventions: the filter, its supply, the input source's
* impedance, the output loads, the reference and the code drives. Each deck sets `.param code=N` (d3..d0, mid
* code 8 = 1000) and adds the input current source `iin` (from vret into in) and the enable source `ven`.
xdut in lp bp iref en d0 d1 d2 d3 vdd 0 mekora
vdd vdd 0 {vdd}

* Input: the mixer's output as an ideal current source in parallel with 2 kohm and 1 pF, returned to vret.
* vret is set in each deck to the rest voltage of `in` from an enabled operating point (op, then alter), so no
* DC flows in the 2 kohm. The source's resistor is kept out of the noise (noisy=0): the figure is the filter's.
rsrc in vret 2k noisy=0
csrc in vret 1p
.param vret_v=0.25
vret vret 0 dc {vret_v}

* Outputs: 500 ohm || 0.5 pF to 0.6 V each; the output current is the resistor's, (v(x) - 0.6 V) / 500 ohm.
* The loads belong to the next stage and are kept out of the noise too.
rlp lp vload 500 noisy=0
clp lp vload 0.5p
rbp bp vload 500 noisy=0
cbp bp vload 0.5p
vload vload 0 0.6

* Reference: 10 uA pushed into iref from a source on its own 1.2 V supply, with 10 Mohm across the source.
vrs vrs 0 1.2
iiref vrs iref 10u
rrs vrs iref 10meg noisy=0

* Logic drives: every code and enable source reaches its pin through 1 kohm; the code bits are CMOS levels
* of `code`, and a deck may step it with alterparam and reset.
ren ens en 1k
vd0 d0s 0 dc {vdd*(code%2)}
vd1 d1s 0 dc {vdd*(floor(code/2)%2)}
vd2 d2s 0 dc {vdd*(floor(code/4)%2)}
vd3 d3s 0 dc {vdd*(floor(code/8)%2)}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k

tdac_wake: wake-up of the tuning DAC's lines from power-down, driven by the real enable block, code 8
* en rises at 200 ns (1 ns edge through 1 kohm); enable makes en_i, enb_i and kick. Each output ends in
* a diode-connected NMOS (4u/1u) as the receivers do, with 200 fF of estimated receiver gate and wire
* load; en_i, enb_i and kick carry 300 fF each for the other blocks' switches.
* Final values come from an enabled operating point of this deck (vop adds vdd to en), not from the
* end of the run. Settling: from the middle of the en edge until the line stays within 1% of final.

vvdd vdd 0 {vdd}
vvss vss 0 0
visup isup 0 1.2
iiref isup iref 10u
riref isup iref 10meg
* code 8: d3 high
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 {vdd}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
ven ens0 0 pwl(0 0 200n 0 201n {vdd})
vop ens ens0 0
ren ens en 1k
xen en en_i enb_i kick vdd vss enable
xc1 en_i vss cparasitic C=300f
xc2 enb_i vss cparasitic C=300f
xc3 kick vss cparasitic C=300f
xdut iref d0 d1 d2 d3 ibb1 ibb2 ib1 ib2 ibr1 ibr2 en_i enb_i kick vdd vss tdac
vm1 ibb1 r1 0
vm2 ibb2 r2 0
vm3 ib1 r3 0
vm4 ib2 r4 0
vm5 ibr1 r5 0
vm6 ibr2 r6 0
xr1 r1 r1 vss vss sg13_lv_nmos w=4u l=1u
xr2 r2 r2 vss vss sg13_lv_nmos w=4u l=1u
xr3 r3 r3 vss vss sg13_lv_nmos w=4u l=1u
xr4 r4 r4 vss vss sg13_lv_nmos w=4u l=1u
xr5 r5 r5 vss vss sg13_lv_nmos w=4u l=1u
xr6 r6 r6 vss vss sg13_lv_nmos w=4u l=1u
xl1 ibb1 vss cparasitic C=200f
xl2 ibb2 vss cparasitic C=200f
xl3 ib1 vss cparasitic C=200f
xl4 ib2 vss cparasitic C=200f
xl5 ibr1 vss cparasitic C=200f
xl6 ibr2 vss cparasitic C=200f

.control
* enabled operating point: the final values (a first op gives the vector vdd)
op
alter vop dc = {vdd}
op
let ibb_final_ua = i(vm1) * 1e6
let ib_final_ua = i(vm3) * 1e6
let ibr_final_ua = i(vm5) * 1e6
print ibb_final_ua ib_final_ua ibr_final_ua
set fibb = $&ibb_final_ua
set fib = $&ib_final_ua
set fibr = $&ibr_final_ua
alter vop dc = 0
tran 0.1n 1000n 0 1n
let vh = v(vdd)[0] / 2
meas tran t_edge when v(en) = $&vh rise=1
let eibb = abs(i(vm1) * 1e6 / $fibb - 1)
let eib = abs(i(vm3) * 1e6 / $fib - 1)
let eibr = abs(i(vm5) * 1e6 / $fibr - 1)
meas tran t_ibb when eibb = 0.01 cross=last
meas tran t_ib when eib = 0.01 cross=last
meas tran t_ibr when eibr = 0.01 cross=last
meas tran ibb_end_err_pct find eibb at=995n
let ibb_settle_ns = (t_ibb - t_edge) * 1e9
let ib_settle_ns = (t_ib - t_edge) * 1e9
let ibr_settle_ns = (t_ibr - t_edge) * 1e9
let ibb_end_err_pct = ibb_end_err_pct * 100
print ibb_settle_ns ib_settle_ns ibr_settle_ns ibb_end_err_pct
wrdata tdac_wake.dat i(vm1) i(vm3) v(xdut.pg) v(kick) v(iref)
.endc
.end

enable_kick: en buffering, one-shot kick width and static current of the enable block
* en rises at 200 ns and falls at 1200 ns (1 ns edges through 1 kohm). Each output carries
* 300 fF of estimated switch-gate and wire load. kick_fall_max_v shows that the falling edge
* fires no kick.

vvdd vdd 0 {vdd}
vvss vss 0 0
ven ens 0 pwl(0 0 200n 0 201n {vdd} 1200n {vdd} 1201n 0)
ren ens en 1k
xdut en en_i enb_i kick vdd vss enable
xc1 en_i vss cparasitic C=300f
xc2 enb_i vss cparasitic C=300f
xc3 kick vss cparasitic C=300f

.control
tran 0.1n 1500n
let idd = -i(vvdd)
let vh = v(vdd)[0] / 2
meas tran t_en trig v(en) val=$&vh rise=1 targ v(en_i) val=$&vh rise=1
meas tran t_k1 when v(kick)=$&vh rise=1
meas tran t_k2 when v(kick)=$&vh fall=1
meas tran t_e when v(en)=$&vh rise=1
meas tran kick_fall_max_v max v(kick) from=1195n to=1500n
meas tran i_on avg idd from=800n to=1190n
meas tran i_off avg idd from=1350n to=1500n
let kick_ns = (t_k2 - t_k1) * 1e9
let kick_start_ns = (t_k1 - t_e) * 1e9
let en_delay_ns = t_en * 1e9
let idd_on_ua = i_on * 1e6
let idd_off_ua = i_off * 1e6
print kick_ns kick_start_ns en_delay_ns idd_on_ua idd_off_ua kick_fall_max_v
.endc
.end

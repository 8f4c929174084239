* cds_dc: DC figures of the current-differencing stage (cds)
* z is held at 0.7 V through a 0 V ammeter (vzm: i(vzm) is iz, out of z). ib is the DAC's 10 uA pushed into the
* pin. ip and in are DC currents forced into p and n. en and enb come from bench sources through 1 kohm.
.include build/xschem/cds.spice
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vkick kick 0 0
iib 0 ib 10u
ipx 0 p dc 0
inx 0 n dc 0
vzm z zt 0
vzb zt 0 0.7
xdut p n z ib en enb kick vdd 0 fbp fbp fbn fbn fby fby fba fba hold cds
.control
op
let vg_v = v(p)
let vn_v = v(n)
let vgen_v = v(xdut.vg)
let iz_off_ua = i(vzm)*1e6
let idd_ua = -i(vdd)*1e6
print vg_v vn_v vgen_v iz_off_ua idd_ua
* p swept over -30..+30 uA: p's level at the ends and the signed slope d iz / d ip at 0
dc ipx -30u 30u 1u
let gp = deriv(i(vzm))
let iz_gain_p = gp[30]
let vp_30_v = v(p)[60]
let vpm30_v = v(p)[0]
print vp_30_v vpm30_v iz_gain_p
* n swept: d iz / d in at 0, -1 expected
dc inx -30u 30u 1u
let gn = deriv(i(vzm))
let iz_gain_n = gn[30]
print iz_gain_n
* power-down: en low, enb high
alter venb dc = {vdd}
alter ven dc = 0
op
let idd_pd_ua = -i(vdd)*1e6
print idd_pd_ua
.endc
.end

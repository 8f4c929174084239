tdac_dc: DC transfer of the tuning DAC over the 16 codes, copy match, fixed lines, headroom, supply current
* iref: 10 uA from a source on its own supply with 10 Mohm across it. Each output ends in a
* diode-connected NMOS (4u/1u) to vss as the receivers do, through a 0 V source that reads its current.
* Codes from bench sources through 1 kohm; en/enb driven directly as the enable block would.

vvdd vdd 0 {vdd}
vvss vss 0 0
visup isup 0 1.2
iiref isup iref 10u
riref isup iref 10meg
* code sweep: vcode steps 0..15, each bit is an ideal bench level
vcode code 0 0
bd0 d0s 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
bd1 d1s 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bd2 d2s 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bd3 d3s 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
ven ens 0 {vdd}
venb enbs 0 0
vkick kicks 0 0
ren ens en 1k
renb enbs enb 1k
rkick kicks kick 1k
xdut iref d0 d1 d2 d3 ibb1 ibb2 ib1 ib2 ibr1 ibr2 en enb kick vdd vss tdac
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

.control
dc vcode 0 15 1
let vsup = v(vdd)[15]
let i1 = i(vm1) * 1e6
let i2 = i(vm2) * 1e6
let ibb_c0_ua = i1[0]
let ibb_c1_ua = i1[1]
let ibb_c2_ua = i1[2]
let ibb_c3_ua = i1[3]
let ibb_c4_ua = i1[4]
let ibb_c5_ua = i1[5]
let ibb_c6_ua = i1[6]
let ibb_c7_ua = i1[7]
let ibb_c8_ua = i1[8]
let ibb_c9_ua = i1[9]
let ibb_c10_ua = i1[10]
let ibb_c11_ua = i1[11]
let ibb_c12_ua = i1[12]
let ibb_c13_ua = i1[13]
let ibb_c14_ua = i1[14]
let ibb_c15_ua = i1[15]
print ibb_c0_ua ibb_c1_ua ibb_c2_ua ibb_c3_ua ibb_c4_ua ibb_c5_ua ibb_c6_ua ibb_c7_ua ibb_c8_ua ibb_c9_ua ibb_c10_ua ibb_c11_ua ibb_c12_ua ibb_c13_ua ibb_c14_ua ibb_c15_ua
let mid = (i1 + i2) / 2
* signed copy difference at codes 0, 8, 15: their spread over mismatch samples is the copy-match sigma
let ibb_d_c0_pct = (i1[0] / i2[0] - 1) * 100
let ibb_d_c8_pct = (i1[8] / i2[8] - 1) * 100
let ibb_d_c15_pct = (i1[15] / i2[15] - 1) * 100
print ibb_d_c0_pct ibb_d_c8_pct ibb_d_c15_pct
let ibb_match_pct = vecmax(abs(i1 - i2) / mid) * 100
let line = i1[0] + (i1[15] - i1[0]) * v(code) / 15
let ibb_lin_err_pct = vecmax(abs(i1 - line) / line) * 100
let ib_ua = i(vm3)[15] * 1e6
let ib2_ua = i(vm4)[15] * 1e6
let ibr_ua = i(vm5)[15] * 1e6
let ibr2_ua = i(vm6)[15] * 1e6
let idd_ua = -i(vvdd)[15] * 1e6
let vsd = vector(14)
let vsd[0] = vsup - v(xdut.sa1)[15]
let vsd[1] = vsup - v(xdut.sa2)[15]
let vsd[2] = vsup - v(xdut.s1_1)[15]
let vsd[3] = vsup - v(xdut.s2_1)[15]
let vsd[4] = vsup - v(xdut.s4_1)[15]
let vsd[5] = vsup - v(xdut.s8_1)[15]
let vsd[6] = vsup - v(xdut.s1_2)[15]
let vsd[7] = vsup - v(xdut.s2_2)[15]
let vsd[8] = vsup - v(xdut.s4_2)[15]
let vsd[9] = vsup - v(xdut.s8_2)[15]
let vsd[10] = vsup - v(xdut.sib1)[15]
let vsd[11] = vsup - v(xdut.sib2)[15]
let vsd[12] = vsup - v(xdut.sibr1)[15]
let vsd[13] = vsup - v(xdut.sibr2)[15]
let vds_min_v = vecmin(vsd)
let vpin_c15_v = v(ibb1)[15]
let vpg_v = v(xdut.pg)[15]
print ibb_match_pct ibb_lin_err_pct ib_ua ib2_ua ibr_ua ibr2_ua vds_min_v vpin_c15_v vpg_v idd_ua
* power-down at code 15: en low, enb high
alter vcode dc = 15
alter ven dc = 0
alter venb dc = {vdd}
op
let idd_pd_ua = -i(vvdd) * 1e6
let ibb_pd_ua = i(vm1) * 1e6
let vpg_pd_v = v(xdut.pg)
let viref_pd_v = v(iref)
print idd_pd_ua ibb_pd_ua vpg_pd_v viref_pd_v
.endc
.end

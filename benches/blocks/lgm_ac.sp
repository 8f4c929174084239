lgm_ac: small-signal z to x of lgm at code 8: excess phase and Gm at 12 MHz, input C of z, output R of x1
* z from a bench source about zref (read from the block's internal net after an operating point); x1..x3 held
* at 0.5 V through 0 V ammeters. ix = i(vx1), out of x1. Ideal ix/vz is +Gm at 0 deg: phase_deg is the lag
* of ix behind vz at 12 MHz in degrees (positive = lag). cz_ff = Im(iz)/(w vz) at 12 MHz, iz into z.
* rx_kohm: x1 driven by 1 V AC with vz held, 1 / Re(ix1) at 10 kHz, with x1 at 0.25 V (a virtual ground's level,
* where the output mirror has the least headroom); rx_06_kohm the same with x1 at 0.6 V (lp, bp).
.include build/xschem/lgm.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
ibb 0 ibb dc 12u
ibr 0 ibr dc 7u
vens ens 0 {vdd}
ren ens en 1k
venbs enbs 0 0
renb enbs enb 1k
vkick kicks 0 0
rkick kicks kick 1k
vz z 0 dc 0.65 ac 1
vx1 x1 xm dc 0 ac 0
vx2 x2 xm 0
vx3 x3 xm 0
vxm xm 0 0.5
xdut z x1 x2 x3 ibb ibr en enb kick vdd vss fbo fbo fbv fbv lgm
.control
set noaskquit
op
let zr = v(xdut.zref)
alter vz dc = $&zr
ac lin 1 12meg 12meg
let h = i(vx1) / v(z)
let phase_deg = -cph(h) * 180 / pi
let gm_12mhz_us = abs(h) * 1e6
let cz_ff = imag(-i(vz)) / (2 * pi * 12e6) * 1e15
print phase_deg gm_12mhz_us cz_ff
alter vz ac = 0
alter vx1 ac = 1
alter vx1 dc = -0.25
ac lin 1 10k 10k
let rx_kohm = 1 / real(-i(vx1)) / 1e3
print rx_kohm
alter vx1 dc = 0.1
ac lin 1 10k 10k
let rx_06_kohm = 1 / real(-i(vx1)) / 1e3
print rx_06_kohm
.endc
.end

* cdta_ac: the CDTA's p-to-z current gain and its Gm at 12 MHz, code 8, driven as in the filter
* p is fed as the filter's input is: an AC current source in parallel with 2 kohm || 1 pF, returned to p's own rest
* through a 1 nF DC block (13 ohm at 12 MHz), so no DC flows in the 2 kohm, with 100 fF of an x output's drain;
* ip is the current into p (vap). z carries one integrating unit as in the filter (a 1.2 kohm rppd in series with a
* 1 pF cap_cmim to vss), iz through the ammeter vaz. x1 goes to a virtual ground at 0.25 V, x2 to an output load
* (500 ohm || 0.5 pF to 0.6 V); ix2 is that resistor's current. z's DC level is held as the filter's loop holds it:
* x3 returns into n through 10 kohm with 1 nF to vss at the x3 side, a DC servo (corner 16 kHz) that passes 1/750 of
* ix3 at 12 MHz; n also carries 100 fF of an x output's drain.
* Bias as the DAC gives it at code 8: ib 10 uA, ibb 12 uA, ibr 7 uA, pushed into the pins.
* gain_pz_db: |iz / ip| at 12 MHz (ideally 0 dB: iz = ip - in); phase_pz_deg: its lag in degrees (positive = iz
* lags ip); gm_us: |ix2 / v(z)| at 12 MHz, the transconductance at z's own swing.
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vkick kick_s 0 0
rkick kick_s kick 1k
iib 0 ib 10u
iibb 0 ibb 12u
iibr 0 ibr 7u
xdut p n z x1 x2 x3 ib ibb ibr en enb kick vdd 0 cdta
cret ret 0 1n
isp ret pin dc 0 ac 1
rsp pin ret 2k
csp pin ret 1p
vap pin p 0
xcp p 0 cparasitic c=100f
xcn n 0 cparasitic c=100f
vaz z zm 0
xrl zm zc 0 rppd w=1u l=4.4u m=1 b=0
xc1 zc 0 cap_cmim w=25.8u l=25.8u
vx1 x1 0 0.25
rsv x3 n 10k
csv x3 0 1n
rx2 x2 vload 500
cx2 x2 vload 0.5p
vload vload 0 0.6
* a start for Newton near the rest levels (z near zref, 0.48 to 0.76 V over the corners; p and n near vg)
.nodeset v(z)=0.7 v(p)=0.25 v(n)=0.25
.control
op
let vp = v(p)
let vz = v(z)
print vp vz
ac lin 1 12meg 12meg
let hz = i(vaz) / i(vap)
let gain_pz_db = db(hz)
let phase_pz_deg = -cph(hz) * 180 / pi
let gm_us = abs((v(x2) - v(vload)) / 500 / v(z)) * 1e6
print gain_pz_db phase_pz_deg gm_us
.endc
.end

* model_cdta: the two CDTAs of the filter, open loop, with the real tdac and enable, for the biquad model's
* parameters at every code (meas/model.py runs it, after the corner's header and cells)
* Each CDTA is loaded as the filter loads it (spice/mekora.spice), with z's DC held by a servo instead of the
* filter's loop: one x output returns into n through 1 kohm with 100 nF to vss at the x side (corner 1.6 kHz;
* at 1 MHz it passes 1/630 of that x's current, and meas/model.py subtracts what it passes). In the filter, z1
* rests where CDTA1's x1 carries the difference of the two CDTAs' z offsets (x1 feeds CDTA2's p, and CDTA2's x3
* feeds CDTA1's n), and z2 where CDTA2's x3 carries CDTA1's offset. The servos alone would hold each z where its
* own x carries its own CDTA's offset (z1 3 mV high at tt, some 1% of Gm): so after a first operating point at
* mid code, ioff1 feeds n1 CDTA2's offset (the current of CDTA2's servo), and x1 of CDTA1 carries what it does
* in the filter. ioff1 is kept for every code (cds's bias, and so its offset, does not follow the code).
*   CDTA1: p1 alone (with the filter's power-down tie); n1 <- injection; z1 on C1 (one unit, its lead); x1 (to
*          CDTA2's p in the filter) -> the servo into n1; x2 -> lp's load; x3 on vdd.
*   CDTA2: p2 <- injection through the input source's 2 kohm || 1 pF (DC blocked); n2 <- injection; z2 on C2
*          (four units); x1 -> bp's load; x2 (to n2 in the filter) -> a buffer of n2's level; x3 (to n1) -> the servo.
* Every pin the model needs is read through a 0 V source: i(vaN) flows into an input, i(vzN) out of z into its
* capacitors, i(vxNK) out of x K. The CDTAs share only the DAC's DC lines, so each AC run drives one set of
* sources in both at once. At every code: z (1 uA into z1 and z2; Gm of every x, z's admittance). At mid code
* also: p (1 uA into n1 and p2), n (1 uA into n2, with 1 mV on lp's and bp's load sources and on x2 of CDTA2,
* for the x outputs' own admittance). 8 frequencies from 1 to 32 MHz (5 a decade). The rest levels are the
* operating point at mid code (a one-point DC sweep, so that wrdata has a scale).
* The code is the bench source vcode, bits as CMOS levels through 1 kohm, stepped by alter (no reparse).
* Each operating point takes about 6 s on the extraction (gmin stepping): 20 of them in all.
vdd vdd 0 {vdd}

* Reference and bias, as the filter's fixture: 10 uA into iref with 10 Mohm across the source.
vrs vrs 0 1.2
iiref vrs iref 10u
rrs vrs iref 10meg
vcode code 0 8
bd0 d0s 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
bd1 d1s 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bd2 d2s 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bd3 d3s 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
ven ens 0 dc {vdd}
ren ens en 1k
xen en en_i enb_i kick vdd 0 enable
xdac iref d0 d1 d2 d3 ibb1 ibb2 ib1 ib2 ibr1 ibr2 en_i enb_i kick vdd 0 tdac

* ---- CDTA1 ----
xa1 p1 n1 z1 x11 x12 vdd ib1 ibb1 ibr1 en_i enb_i kick vdd 0 cdta
xmpd1 p1 enb_i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* n1: injection through the ammeter; the top's wire load on the CDTA side
in1 0 n1i dc 0 ac 0
van1 n1i n1 0
xwn1 n1 0 cparasitic c=10f
* z1: the top's wire, then the ammeter and C1's unit
xwz1 z1 0 cparasitic c=6f
iz1 0 z1 dc 0 ac 0
vz1 z1 z1m 0
xrl1 z1m c1t 0 rppd w=1u l=5.4u m=1 b=0
xc1 c1t 0 cap_cmim w=25u l=25u
* x1 -> servo into n1 (vs1 reads the servo's current into n1); ioff1 takes over the part of n1's DC current that
* the filter's loop gives CDTA1's x1 none of (set from the first operating point)
vx11 x11 s1 0
csv1 s1 0 100n
rsv1 s1 s1r 1k
vs1 s1r n1 0
ioff1 0 n1 dc 0
* x2 -> lp's load (500 ohm || 0.5 pF to 0.6 V); the top's wire on the x side, so that x's own admittance holds it
xwlp x12 0 cparasitic c=15f
vx12 x12 lp1 0
rlp1 lp1 vl1 500
clp1 lp1 vl1 0.5p
vl1 vl1 0 dc 0.6 ac 0

* ---- CDTA2 ----
xa2 p2 n2 z2 x21 x22 x23 ib2 ibb2 ibr2 en_i enb_i kick vdd 0 cdta
* p2: the input source (2 kohm || 1 pF) returned through 1 nF to vss, so no DC flows in it; the top's wire
cret ret 0 1n
ip2 ret p2s dc 0 ac 0
rsp p2s ret 2k
csp p2s ret 1p
vap2 p2s p2 0
xwin p2 0 cparasitic c=15f
* n2: injection through the ammeter; the top's wire
in2 0 n2i dc 0 ac 0
van2 n2i n2 0
xwn2 n2 0 cparasitic c=5f
* z2: the top's wire, the ammeter and C2's four units
xwz2 z2 0 cparasitic c=6f
iz2 0 z2 dc 0 ac 0
vz2 z2 z2m 0
xrl21 z2m c2t1 0 rppd w=1u l=5.4u m=1 b=0
xc21 c2t1 0 cap_cmim w=25u l=25u
xrl22 z2m c2t2 0 rppd w=1u l=5.4u m=1 b=0
xc22 c2t2 0 cap_cmim w=25u l=25u
xrl23 z2m c2t3 0 rppd w=1u l=5.4u m=1 b=0
xc23 c2t3 0 cap_cmim w=25u l=25u
xrl24 z2m c2t4 0 rppd w=1u l=5.4u m=1 b=0
xc24 c2t4 0 cap_cmim w=25u l=25u
* x1 -> bp's load
xwbp x21 0 cparasitic c=15f
vx21 x21 bp2 0
rbp2 bp2 vl2 500
cbp2 bp2 vl2 0.5p
vl2 vl2 0 dc 0.6 ac 0
* x2 -> a bench buffer of n2's level (x2 drives n2 itself in the filter), through the source that drives it in AC
vx22 x22 x22e dc 0 ac 0
ex22 x22e 0 n2 0 1
* x3 -> servo into n2
vx23 x23 s2 0
csv2 s2 0 100n
rsv2 s2 s2r 1k
vs2 s2r n2 0

* a start near the rest levels
.nodeset v(z1)=0.68 v(z2)=0.68 v(p1)=0.26 v(n1)=0.26 v(p2)=0.26 v(n2)=0.26 v(ret)=0.26

.control
set wr_singlescale
set wr_vecnames
dc vcode 8 8 1
let ioff = i(vx23)
alter ioff1 dc = $&ioff
destroy all
dc vcode 8 8 1
wrdata model_op.dat v(n1) v(z1) v(x12) v(s1) v(p2) v(n2) v(z2) v(x21) v(s2) i(vx11) i(vx23)
destroy all
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vcode dc = $c
  alter iz1 acmag = 1e-6
  alter iz2 acmag = 1e-6
  ac dec 5 1meg 32meg
  set fname = model_c{$c}_z.dat
  wrdata $fname v(n1) v(z1) v(x12) i(van1) i(vz1) i(vx11) i(vx12) i(vs1) v(p2) v(n2) v(z2) v(x21) v(x22) i(vap2) i(van2) i(vz2) i(vx21) i(vx22) i(vx23) i(vs2)
  destroy all
  alter iz1 acmag = 0
  alter iz2 acmag = 0
end
alter vcode dc = 8
alter in1 acmag = 1e-6
alter ip2 acmag = 1e-6
ac dec 5 1meg 32meg
wrdata model_c8_p.dat v(n1) v(z1) v(x12) i(van1) i(vz1) i(vx11) i(vx12) i(vs1) v(p2) v(n2) v(z2) v(x21) v(x22) i(vap2) i(van2) i(vz2) i(vx21) i(vx22) i(vx23) i(vs2)
destroy all
alter in1 acmag = 0
alter ip2 acmag = 0
alter in2 acmag = 1e-6
alter vl1 acmag = 1e-3
alter vl2 acmag = 1e-3
alter vx22 acmag = 1e-3
ac dec 5 1meg 32meg
wrdata model_c8_n.dat v(n1) v(z1) v(x12) i(van1) i(vz1) i(vx11) i(vx12) i(vs1) v(p2) v(n2) v(z2) v(x21) v(x22) i(vap2) i(van2) i(vz2) i(vx21) i(vx22) i(vx23) i(vs2)
echo "model_cdta: done"
.endc
.end

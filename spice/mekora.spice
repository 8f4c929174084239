* Mekora: 1.2 V current-mode CDTA-C biquad, IHP SG13G2 (sg13_lv). Hand-written top level.
*
* Two CDTAs form the second-order current-mode loop (state equations of the plan, "Signal flow"):
*   s C1 v1 = -gm2 v2                 CDTA1: n1 <- CDTA2 x3, a lossless integrator
*   s C2 v2 = iin + gm1 v1 - gm2 v2   CDTA2: p <- in and CDTA1 x1, n2 <- its own x2, a lossy integrator
*   bp = gm2 v2 (CDTA2 x1): unity peak gain at w0 = gm / sqrt(C1 C2) = gm / 2 pF
*   lp = gm1 v1 (CDTA1 x2): unity DC gain, inverted
*   Q = sqrt(gm1 C2 / (gm2 C1)) = 2 with equal Gm and C2 = 4 C1.
* At DC, CDTA1's x1 returns the input current into `in`, so no virtual ground carries a DC signal current.
*
* Ports: in lp bp iref en d0 d1 d2 d3 vdd vss
*   in     current input: virtual ground of CDTA2 p, 0.2 to 0.3 V
*   lp bp  current outputs (x pins), to loads at about 0.6 V
*   iref   10 uA bias reference pushed into the pin
*   en     enable, CMOS level; d3..d0 tuning code, CMOS levels (mid code 8 = 1000)
*
* Needs the cells tdac, enable (xschem/tdac.sch, xschem/enable.sch) and cdta (xschem/cdta.sch, which holds cds
* and lgm), which the sign-off configuration supplies (cdta as drawn and extracted); the benches .include this file.

.subckt mekora in lp bp iref en d0 d1 d2 d3 vdd vss

* Enable: buffers en into en_i/enb_i for every block's gating, and fires kick (20 to 60 ns) at the rising edge.
xen en en_i enb_i kick vdd vss enable

* Tuning DAC: ibb1 = ibb2 = 1 uA x (4 + code), ib1 = ib2 = 10 uA, ibr1 = ibr2 = 7 uA, all from iref.
xdac iref d0 d1 d2 d3 ibb1 ibb2 ib1 ib2 ibr1 ibr2 en_i enb_i kick vdd vss tdac

* CDTA1: p1 alone (held at vg, no signal); n1 <- CDTA2 x3; z1 on C1; x1 -> in (DC return), x2 -> lp,
* x3 parked on vdd as a spare copy, so that both instances are one cell.
xa1 p1 n1 z1 in lp vdd ib1 ibb1 ibr1 en_i enb_i kick vdd vss cdta

* CDTA2: p <- in; n2 <- its own x2 (damping: a lossy integrator); z2 on C2; x1 -> bp, x3 -> n1.
xa2 in n2 z2 bp n2 n1 ib2 ibb2 ibr2 en_i enb_i kick vdd vss cdta

* C1 = one integrating unit, C2 = four of the same, drawn as separate instances (not m) so that the 1:4 ratio is
* a unit ratio. A unit is a cap_cmim of 25.8 um x 25.8 um (x 1.5 fF/um2 plus 4 x 25.8 um x 0.04 fF/um = 1.00 pF)
* in series with an rppd lead resistor of 1.2 kohm (w = 1 um, l = 4.4 um: 257 ohm/sq plus its contacts).
* The lead resistor cancels the CDTAs' excess phase: each integrator lags by the poles of its p/n -> z and
* z -> x paths (about 5 deg at 12 MHz in the first-cut blocks, which raised Q from 2 to 2.55 and the band-pass
* peak to +2.9 dB); a series R gives a lead of w R C, which grows with frequency as those lags do, so it holds
* over the tuning range. R C = 1.2 ns gives 5.4 deg at 12.6 MHz and Q = 1.96 at mid code, typical corner.
* Every unit has the same R C, so C1 and C2 get the same lead.
xrl1 z1 c1t vss rppd w=1u l=4.4u m=1 b=0
xc1 c1t vss cap_cmim w=25.8u l=25.8u
xrl21 z2 c2t1 vss rppd w=1u l=4.4u m=1 b=0
xc21 c2t1 vss cap_cmim w=25.8u l=25.8u
xrl22 z2 c2t2 vss rppd w=1u l=4.4u m=1 b=0
xc22 c2t2 vss cap_cmim w=25.8u l=25.8u
xrl23 z2 c2t3 vss rppd w=1u l=4.4u m=1 b=0
xc23 c2t3 vss cap_cmim w=25.8u l=25.8u
xrl24 z2 c2t4 vss rppd w=1u l=4.4u m=1 b=0
xc24 c2t4 vss cap_cmim w=25.8u l=25.8u

* Estimated wire loads (cap_cpara follows the corner): the z nodes run from the CDTA to the capacitor array
* (about 60 um of Metal2 at 0.1 fF/um); the crossing signal nets between the two CDTAs about 100 um; pins about
* 150 um to the block edge.
xwz1 z1 vss cparasitic c=6f
xwz2 z2 vss cparasitic c=6f
xwn1 n1 vss cparasitic c=10f
xwn2 n2 vss cparasitic c=5f
xwin in vss cparasitic c=15f
xwlp lp vss cparasitic c=15f
xwbp bp vss cparasitic c=15f

.ends mekora

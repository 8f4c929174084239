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
* and lgm): the benches .include build/xschem/cdta.spice and this file.

.subckt mekora in lp bp iref en d0 d1 d2 d3 vdd vss

* Enable: buffers en into en_i/enb_i for every block's gating, and fires kick (20 to 60 ns) at the rising edge.
xen en en_i enb_i kick vdd vss enable

* Tuning DAC: ibb1 = ibb2 = 1 uA x (4 + code), ib1 = ib2 = ibr1 = ibr2 = 10 uA, all from iref.
xdac iref d0 d1 d2 d3 ibb1 ibb2 ib1 ib2 ibr1 ibr2 en_i enb_i kick vdd vss tdac

* CDTA1: p1 alone (held at vg, no signal); n1 <- CDTA2 x3; z1 on C1; x1 -> in (DC return), x2 -> lp,
* x3 parked on vdd as a spare copy, so that both instances are one cell.
xc1 p1 n1 z1 in lp vdd ib1 ibb1 ibr1 en_i enb_i kick vdd vss cdta

* CDTA2: p <- in; n2 <- its own x2 (damping: a lossy integrator); z2 on C2; x1 -> bp, x3 -> n1.
xc2 in n2 z2 bp n2 n1 ib2 ibb2 ibr2 en_i enb_i kick vdd vss cdta

* C1 = one cap_cmim unit: 25.8 um x 25.8 um x 1.5 fF/um2 plus 4 x 25.8 um x 0.04 fF/um = 1.00 pF.
* C2 = four units of the same, drawn as four instances (not m) so that the 1:4 ratio is a unit ratio.
xc1u1 z1 vss cap_cmim w=25.8u l=25.8u
xc2u1 z2 vss cap_cmim w=25.8u l=25.8u
xc2u2 z2 vss cap_cmim w=25.8u l=25.8u
xc2u3 z2 vss cap_cmim w=25.8u l=25.8u
xc2u4 z2 vss cap_cmim w=25.8u l=25.8u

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

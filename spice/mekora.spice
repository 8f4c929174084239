* Mekora: 1.2 V current-mode CDTA-C biquad, IHP SG13G2 (sg13_lv), hand-written top level

.subckt mekora in lp bp iref en d0 d1 d2 d3 vdd vss

* Enable: buffers en into en_i/enb_i for every block's gating, and fires kick (20 to 60 ns) at the rising edge.
xen en en_i enb_i kick vdd vss enable

* Tuning DAC: ibb1 = ibb2 = 1 uA x (4 + code), ib1 = ib2 = 10 uA, ibr1 = ibr2 = 7 uA, all from iref.
xdac iref d0 d1 d2 d3 ibb1 ibb2 ib1 ib2 ibr1 ibr2 en_i enb_i kick vdd vss tdac

* CDTA1: p1 alone (held at vg, no signal); n1 <- CDTA2 x3; z1 on C1; x1 -> in (DC return), x2 -> lp,
* x3 parked on vdd as a spare copy, so that both instances are one cell.
xa1 p1 n1 z1 in lp vdd ib1 ibb1 ibr1 en_i enb_i kick vdd vss cdta
* p1 is held by CDTA1's loop alone: to vss in power-down (CDTA2's p is the pin in, which the mixer holds)
xmpd1 p1 enb_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* CDTA2: p <- in; n2 <- its own x2 (damping: a lossy integrator); z2 on C2; x1 -> bp, x3 -> n1.
xa2 in n2 z2 bp n2 n1 ib2 ibb2 ibr2 en_i enb_i kick vdd vss cdta

* C1 = one unit, C2 = four, separate instances (a unit ratio): cap_cmim 25 um square = 0.94 pF (25.8 um, 1.00 pF,
* until the f0 ends were balanced: f0 at code 15 kept 7% at ss, 85 C on the extraction, code 0 kept 22%), each with
* an rppd lead (w 1 um, l 5.4 um, about 1.45 kohm) whose w R C cancels the CDTAs' excess phase, the extracted
* wiring's included (design notes, "Lead compensation"); it keeps Q at code 8 in its window at the corners and
* over the mismatch samples on the extraction (2.8 um on the CDTAs' schematic)
xrl1 z1 c1t vss rppd w=1u l=5.4u m=1 b=0
xc1 c1t vss cap_cmim w=25u l=25u
xrl21 z2 c2t1 vss rppd w=1u l=5.4u m=1 b=0
xc21 c2t1 vss cap_cmim w=25u l=25u
xrl22 z2 c2t2 vss rppd w=1u l=5.4u m=1 b=0
xc22 c2t2 vss cap_cmim w=25u l=25u
xrl23 z2 c2t3 vss rppd w=1u l=5.4u m=1 b=0
xc23 c2t3 vss cap_cmim w=25u l=25u
xrl24 z2 c2t4 vss rppd w=1u l=5.4u m=1 b=0
xc24 c2t4 vss cap_cmim w=25u l=25u

* Estimated wire loads (follow the corner): z to the capacitor array ~60 um of Metal2 at 0.1 fF/um, the nets
* between the CDTAs ~100 um, pins ~150 um to the block edge
xwz1 z1 vss cparasitic c=6f
xwz2 z2 vss cparasitic c=6f
xwn1 n1 vss cparasitic c=10f
xwn2 n2 vss cparasitic c=5f
xwin in vss cparasitic c=15f
xwlp lp vss cparasitic c=15f
xwbp bp vss cparasitic c=15f

.ends mekora

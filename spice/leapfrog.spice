* Mekora leapfrog: sixth-order current-mode leapfrog low-pass from the biquad's CDTA cell, IHP SG13G2 (sg13_lv),
* hand-written top level
*
* Prototype: a doubly terminated LC ladder (Rs = RL = 1, shunt C first), Butterworth, g = 2 sin((2k - 1) pi / 12):
* 0.5176, 1.4142, 1.9319, 1.9319, 1.4142, 0.5176. Butterworth rather than Chebyshev or elliptic because:
* - excess phase: each CDTA lags (cds p/n -> z, lgm z -> x) and the lead resistor cancels it only on average over
*   the corners; in a ladder simulation a lag of phi at fc in every integrator peaks the band edge. In the
*   ladder's equations, 1 deg an integrator at fc peaks a Butterworth by 0.33 dB and a 0.1 dB Chebyshev by 1.2 dB
*   (2 deg: 0.84 against 3.2 dB); its highest pole Q is 1.93 (0.1 dB Chebyshev: 4.6).
* - rounding: a Butterworth ladder of even order has equal terminations, so both dampings are a CDTA's own x
*   output into its n input at the common Gm (an even-order Chebyshev needs RL /= Rs, another Gm or a ratio that
*   the one cell does not give), and the ladder is symmetric: three unit counts, not six.
* Scale: with all Gm equal, C_k = g_k Gm / wc = N_k Cu, so N_k = S g_k. N = 3, 8, 11, 11, 8, 3 (44 units) fits
*   S = 5.715 (geometric mean of N_k / g_k) within +1.4% (C1, C6), -1.0% (C2, C5), -0.4% (C3, C4); in the ladder's
*   equations that moves the -3 dB frequency by +0.9% and |H| in the passband by under 0.01 dB, and 2 fc keeps
*   35.9 dB (ideal 36.1 dB). 16 units (1, 3, 4) are off by 5.3%, 28 (2, 5, 7) by 5.2%; 60 (4, 11, 15) by 0.4% for
*   36% more area.
* fc = Gm / (2 pi S Cu), the biquad's f0 = Gm / (2 pi 2 Cu): fc = 2 / S = 0.35 times the biquad's f0 at a code.
*
* Signal flow graph, v_k = vz_k - zref on C_k, every x output gm v_k (design notes, "Signs"), iin into `in`:
*   s C1 v1 = iin - gm v1 - gm v2      CDTA1: p = in; n1 <- its own x2 (Rs), CDTA2 x2
*   s C2 v2 = gm v1 - gm v3            CDTA2: p2 <- CDTA1 x1; n2 <- CDTA3 x2
*   s C3 v3 = gm v2 - gm v4            CDTA3: p3 <- CDTA2 x1; n3 <- CDTA4 x2
*   s C4 v4 = gm v3 - gm v5            CDTA4: p4 <- CDTA3 x1; n4 <- CDTA5 x2
*   s C5 v5 = gm v4 - gm v6            CDTA5: p5 <- CDTA4 x1; n5 <- CDTA6 x2
*   s C6 v6 = gm v5 - gm v6            CDTA6: p6 <- CDTA5 x1; n6 <- its own x3 (RL)
*   lp = gm v6 (CDTA6 x1): DC gain 1/2 (-6.02 dB) as the ladder's, not inverted
* The odd states are the ladder's node voltages, the even its inductor currents. Every p and n is fed by an x
* output (no lone virtual ground, so no power-down tie as the biquad's p1 needs); the x3 of CDTA1 to CDTA5 is a
* spare copy parked on vdd, as in the biquad.
*
* Reference: the three tdacs share one `iref` node, into which 3 x 10 uA are pushed. Their input diodes (MNR) in
* parallel set one gate voltage for the three DACs' mirrors, so the six Gm at a code differ by the mirrors'
* matching alone; three separate references would add the mismatch of three sources to the ladder's Gm ratios,
* which set its shape. The pin sits where the biquad's does (each diode carries 10 uA, about 0.39 V).

.subckt leapfrog in lp iref en d0 d1 d2 d3 vdd vss

* Enable: one cell for the three tdacs and six CDTAs (en_i, enb_i, kick)
xen en en_i enb_i kick vdd vss enable

* Tuning DACs, one a pair of CDTAs, all on the shared iref and the same code: ibb = 1 uA x (4 + code),
* ib = 10 uA, ibr = 7 uA on each line
xdac1 iref d0 d1 d2 d3 ibb1 ibb2 ib1 ib2 ibr1 ibr2 en_i enb_i kick vdd vss tdac
xdac2 iref d0 d1 d2 d3 ibb3 ibb4 ib3 ib4 ibr3 ibr4 en_i enb_i kick vdd vss tdac
xdac3 iref d0 d1 d2 d3 ibb5 ibb6 ib5 ib6 ibr5 ibr6 en_i enb_i kick vdd vss tdac

* The six integrators: p <- the previous state, n <- the next (and the terminations' own damping)
*   p   n   z   x1  x2  x3
xa1 in  n1  z1  p2  n1  vdd ib1 ibb1 ibr1 en_i enb_i kick vdd vss cdta
xa2 p2  n2  z2  p3  n1  vdd ib2 ibb2 ibr2 en_i enb_i kick vdd vss cdta
xa3 p3  n3  z3  p4  n2  vdd ib3 ibb3 ibr3 en_i enb_i kick vdd vss cdta
xa4 p4  n4  z4  p5  n3  vdd ib4 ibb4 ibr4 en_i enb_i kick vdd vss cdta
xa5 p5  n5  z5  p6  n4  vdd ib5 ibb5 ibr5 en_i enb_i kick vdd vss cdta
xa6 p6  n6  z6  lp  n5  n6  ib6 ibb6 ibr6 en_i enb_i kick vdd vss cdta

* Capacitor units: cap_cmim 25 um square (0.94 pF), each with its own rppd lead (w 1 um, l 5.4 um, about
* 1.45 kohm), the biquad's unit (design notes, "Lead compensation"): separate instances, so that every ratio is a
* unit ratio and every unit has the same lead R C, whose phase lead w R C takes back the CDTA's lag at any count
* C1: 3 units (S g1 = 2.958; the ladder's shunt C1 at the source)
xrl1_1 z1 c1t1 vss rppd w=1u l=5.4u m=1 b=0
xc1_1 c1t1 vss cap_cmim w=25u l=25u
xrl1_2 z1 c1t2 vss rppd w=1u l=5.4u m=1 b=0
xc1_2 c1t2 vss cap_cmim w=25u l=25u
xrl1_3 z1 c1t3 vss rppd w=1u l=5.4u m=1 b=0
xc1_3 c1t3 vss cap_cmim w=25u l=25u
* C2: 8 units (S g2 = 8.082; the series L2)
xrl2_1 z2 c2t1 vss rppd w=1u l=5.4u m=1 b=0
xc2_1 c2t1 vss cap_cmim w=25u l=25u
xrl2_2 z2 c2t2 vss rppd w=1u l=5.4u m=1 b=0
xc2_2 c2t2 vss cap_cmim w=25u l=25u
xrl2_3 z2 c2t3 vss rppd w=1u l=5.4u m=1 b=0
xc2_3 c2t3 vss cap_cmim w=25u l=25u
xrl2_4 z2 c2t4 vss rppd w=1u l=5.4u m=1 b=0
xc2_4 c2t4 vss cap_cmim w=25u l=25u
xrl2_5 z2 c2t5 vss rppd w=1u l=5.4u m=1 b=0
xc2_5 c2t5 vss cap_cmim w=25u l=25u
xrl2_6 z2 c2t6 vss rppd w=1u l=5.4u m=1 b=0
xc2_6 c2t6 vss cap_cmim w=25u l=25u
xrl2_7 z2 c2t7 vss rppd w=1u l=5.4u m=1 b=0
xc2_7 c2t7 vss cap_cmim w=25u l=25u
xrl2_8 z2 c2t8 vss rppd w=1u l=5.4u m=1 b=0
xc2_8 c2t8 vss cap_cmim w=25u l=25u
* C3: 11 units (S g3 = 11.04; the shunt C3)
xrl3_1 z3 c3t1 vss rppd w=1u l=5.4u m=1 b=0
xc3_1 c3t1 vss cap_cmim w=25u l=25u
xrl3_2 z3 c3t2 vss rppd w=1u l=5.4u m=1 b=0
xc3_2 c3t2 vss cap_cmim w=25u l=25u
xrl3_3 z3 c3t3 vss rppd w=1u l=5.4u m=1 b=0
xc3_3 c3t3 vss cap_cmim w=25u l=25u
xrl3_4 z3 c3t4 vss rppd w=1u l=5.4u m=1 b=0
xc3_4 c3t4 vss cap_cmim w=25u l=25u
xrl3_5 z3 c3t5 vss rppd w=1u l=5.4u m=1 b=0
xc3_5 c3t5 vss cap_cmim w=25u l=25u
xrl3_6 z3 c3t6 vss rppd w=1u l=5.4u m=1 b=0
xc3_6 c3t6 vss cap_cmim w=25u l=25u
xrl3_7 z3 c3t7 vss rppd w=1u l=5.4u m=1 b=0
xc3_7 c3t7 vss cap_cmim w=25u l=25u
xrl3_8 z3 c3t8 vss rppd w=1u l=5.4u m=1 b=0
xc3_8 c3t8 vss cap_cmim w=25u l=25u
xrl3_9 z3 c3t9 vss rppd w=1u l=5.4u m=1 b=0
xc3_9 c3t9 vss cap_cmim w=25u l=25u
xrl3_10 z3 c3t10 vss rppd w=1u l=5.4u m=1 b=0
xc3_10 c3t10 vss cap_cmim w=25u l=25u
xrl3_11 z3 c3t11 vss rppd w=1u l=5.4u m=1 b=0
xc3_11 c3t11 vss cap_cmim w=25u l=25u
* C4: 11 units (S g4 = 11.04; the series L4)
xrl4_1 z4 c4t1 vss rppd w=1u l=5.4u m=1 b=0
xc4_1 c4t1 vss cap_cmim w=25u l=25u
xrl4_2 z4 c4t2 vss rppd w=1u l=5.4u m=1 b=0
xc4_2 c4t2 vss cap_cmim w=25u l=25u
xrl4_3 z4 c4t3 vss rppd w=1u l=5.4u m=1 b=0
xc4_3 c4t3 vss cap_cmim w=25u l=25u
xrl4_4 z4 c4t4 vss rppd w=1u l=5.4u m=1 b=0
xc4_4 c4t4 vss cap_cmim w=25u l=25u
xrl4_5 z4 c4t5 vss rppd w=1u l=5.4u m=1 b=0
xc4_5 c4t5 vss cap_cmim w=25u l=25u
xrl4_6 z4 c4t6 vss rppd w=1u l=5.4u m=1 b=0
xc4_6 c4t6 vss cap_cmim w=25u l=25u
xrl4_7 z4 c4t7 vss rppd w=1u l=5.4u m=1 b=0
xc4_7 c4t7 vss cap_cmim w=25u l=25u
xrl4_8 z4 c4t8 vss rppd w=1u l=5.4u m=1 b=0
xc4_8 c4t8 vss cap_cmim w=25u l=25u
xrl4_9 z4 c4t9 vss rppd w=1u l=5.4u m=1 b=0
xc4_9 c4t9 vss cap_cmim w=25u l=25u
xrl4_10 z4 c4t10 vss rppd w=1u l=5.4u m=1 b=0
xc4_10 c4t10 vss cap_cmim w=25u l=25u
xrl4_11 z4 c4t11 vss rppd w=1u l=5.4u m=1 b=0
xc4_11 c4t11 vss cap_cmim w=25u l=25u
* C5: 8 units (S g5 = 8.082; the shunt C5)
xrl5_1 z5 c5t1 vss rppd w=1u l=5.4u m=1 b=0
xc5_1 c5t1 vss cap_cmim w=25u l=25u
xrl5_2 z5 c5t2 vss rppd w=1u l=5.4u m=1 b=0
xc5_2 c5t2 vss cap_cmim w=25u l=25u
xrl5_3 z5 c5t3 vss rppd w=1u l=5.4u m=1 b=0
xc5_3 c5t3 vss cap_cmim w=25u l=25u
xrl5_4 z5 c5t4 vss rppd w=1u l=5.4u m=1 b=0
xc5_4 c5t4 vss cap_cmim w=25u l=25u
xrl5_5 z5 c5t5 vss rppd w=1u l=5.4u m=1 b=0
xc5_5 c5t5 vss cap_cmim w=25u l=25u
xrl5_6 z5 c5t6 vss rppd w=1u l=5.4u m=1 b=0
xc5_6 c5t6 vss cap_cmim w=25u l=25u
xrl5_7 z5 c5t7 vss rppd w=1u l=5.4u m=1 b=0
xc5_7 c5t7 vss cap_cmim w=25u l=25u
xrl5_8 z5 c5t8 vss rppd w=1u l=5.4u m=1 b=0
xc5_8 c5t8 vss cap_cmim w=25u l=25u
* C6: 3 units (S g6 = 2.958; the series L6 into the load)
xrl6_1 z6 c6t1 vss rppd w=1u l=5.4u m=1 b=0
xc6_1 c6t1 vss cap_cmim w=25u l=25u
xrl6_2 z6 c6t2 vss rppd w=1u l=5.4u m=1 b=0
xc6_2 c6t2 vss cap_cmim w=25u l=25u
xrl6_3 z6 c6t3 vss rppd w=1u l=5.4u m=1 b=0
xc6_3 c6t3 vss cap_cmim w=25u l=25u

* Estimated wire loads (follow the corner), Metal2 at 0.1 fF/um: z to its array ~60 um plus ~30 um a unit
* along the array's strap; the six CDTAs in a row at about 150 um a cell, so each p and n net between
* neighbours ~150 um, a CDTA's own x to its n ~50 um; pins ~150 um to the block edge
xwz1 z1 vss cparasitic c=15f
xwz2 z2 vss cparasitic c=30f
xwz3 z3 vss cparasitic c=39f
xwz4 z4 vss cparasitic c=39f
xwz5 z5 vss cparasitic c=30f
xwz6 z6 vss cparasitic c=15f
xwp2 p2 vss cparasitic c=15f
xwp3 p3 vss cparasitic c=15f
xwp4 p4 vss cparasitic c=15f
xwp5 p5 vss cparasitic c=15f
xwp6 p6 vss cparasitic c=15f
xwn1 n1 vss cparasitic c=20f
xwn2 n2 vss cparasitic c=15f
xwn3 n3 vss cparasitic c=15f
xwn4 n4 vss cparasitic c=15f
xwn5 n5 vss cparasitic c=15f
xwn6 n6 vss cparasitic c=5f
xwin in vss cparasitic c=15f
xwlp lp vss cparasitic c=15f

.ends leapfrog

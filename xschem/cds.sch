v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cds: NMOS current-differencing stage, iz = ip - in (after Hu et al., section 2.1)} 0 -520 0 0 0.4 0.4 {}
T {Levels: p, n, ad and y all sit at vg (MCGP, MCGN, MKA2 from dg; y by the MPRY/MPRV loop), so every NMOS copy sees its reference's VDS} 0 -470 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=z}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=enb}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=kick}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {opin.sym} -400 -40 0 0 {name=p10 lab=fbp_d}
C {ipin.sym} -400 0 0 0 {name=p11 lab=fbp_g}
C {opin.sym} -400 40 0 0 {name=p12 lab=fbn_d}
C {ipin.sym} -400 80 0 0 {name=p13 lab=fbn_g}
C {opin.sym} -400 120 0 0 {name=p14 lab=fby_d}
C {ipin.sym} -400 160 0 0 {name=p15 lab=fby_g}
C {opin.sym} -400 200 0 0 {name=p16 lab=fba_d}
C {ipin.sym} -400 240 0 0 {name=p17 lab=fba_g}
C {opin.sym} -400 280 0 0 {name=p18 lab=hold}
T {Loop breaks, joined in cdta: fbp, fbn (virtual grounds), fby (y regulation: amplifier out to MK gate), fba (a-node follower out to MA/MZA gates)} -400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MB0 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 -370 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=vss}
T {MB0: ib end: 10 uA diode, 2u/1u puts the pin at 0.42 V (tt)} 140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -400 0 0 {name=MB1 w=1.9u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -430 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 600 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 640 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 -400 0 0 {name=l8 lab=vss}
T {MB1: copy of ib into the PMOS reference diode; 5% narrow: its drain sits 0.15-0.3 V above MB0's and reads 4-9% high (tt-ff)} 560 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MB2 w=1.9u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l9 lab=pz}
C {lab_pin.sym} 1020 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1060 -370 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 -400 0 0 {name=l12 lab=vss}
T {MB2: copy of ib into the long-L z reference, trimmed as MB1 so MPZ tracks the pg sources} 980 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -400 0 0 {name=MPR w=3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -370 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 1440 -400 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 1480 -430 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l16 lab=vdd}
T {MPR: PMOS reference, 3u/1u per 10 uA unit for every DC source on pg} 1400 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -400 0 0 {name=MPZR w=12u l=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -370 0 0 {name=l17 lab=pz}
C {lab_pin.sym} 1860 -400 0 0 {name=l18 lab=pz}
C {lab_pin.sym} 1900 -430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 -400 0 0 {name=l20 lab=vdd}
T {MPZR: z source reference: L=4.5u as MPZ} 1820 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=MPD w=1.6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -370 0 0 {name=l21 lab=dg}
C {lab_pin.sym} 2280 -400 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 2320 -430 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2320 -400 0 0 {name=l24 lab=vdd}
T {MPD: 5 uA into the level diode (5% wide against the MB1 trim)} 2240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MD w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l25 lab=dg}
C {lab_pin.sym} 180 -140 0 0 {name=l26 lab=dg}
C {lab_pin.sym} 220 -110 0 0 {name=l27 lab=vg}
C {lab_pin.sym} 220 -140 0 0 {name=l28 lab=vss}
T {MD: level diode at 5 uA: same density as MCGP/MCGN (0.8 um/uA) so p, n sit on vg; MVS takes its current back out of vg} 140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -140 0 0 {name=RV2 w=1u l=181u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -170 0 0 {name=l29 lab=vg}
C {lab_pin.sym} 620 -110 0 0 {name=l30 lab=vss}
T {RV2: lower leg, 47 kohm: vg = 0.47 rs, a ratio, so the resistor corner moves it little: 0.24 V at ff 85 C to 0.30 V at ss -20 C} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -140 0 0 {name=MPCP w=27u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 0 {name=l31 lab=fbp_d}
C {lab_pin.sym} 1020 -140 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 1060 -170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1060 -140 0 0 {name=l34 lab=vdd}
T {MPCP: 45 uA: common-gate and p shunt quiescent current; L=2u for rds at fbp_d} 980 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -140 0 0 {name=MCGP w=36u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -170 0 0 {name=l35 lab=fbp_d}
C {lab_pin.sym} 1440 -140 0 0 {name=l36 lab=dg}
C {lab_pin.sym} 1480 -110 0 0 {name=l37 lab=p}
C {lab_pin.sym} 1480 -140 0 0 {name=l38 lab=vss}
T {MCGP: p common gate: 36u for a VDSsat of 0.15 V at ff 85 C (its drain is only VGS(MSP) - vg above its source)} 1400 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -140 0 0 {name=MSP w=3u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -170 0 0 {name=l39 lab=p}
C {lab_pin.sym} 1860 -140 0 0 {name=l40 lab=fbp_g}
C {lab_pin.sym} 1900 -110 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1900 -140 0 0 {name=l42 lab=vss}
T {MSP: p shunt: 45 uA +- 30 uA DC +- signal; L=0.3u: this kit's short-channel Vth rise lifts its VGS 35 mV above L=0.5u, room for MCGP} 1820 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -140 0 0 {name=RCP w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -170 0 0 {name=l43 lab=fbp_d}
C {lab_pin.sym} 2300 -110 0 0 {name=l44 lab=cpp}
T {RCP: lead zero of the p loop: 5.2 kohm with CCP} 2240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 120 0 0 {name=CCP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 90 0 0 {name=l45 lab=cpp}
C {lab_pin.sym} 200 150 0 0 {name=l46 lab=vss}
T {CCP: p loop compensation, about 150 fF at fbp_d} 140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=MCP1 w=1.56u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l47 lab=ad}
C {lab_pin.sym} 600 120 0 0 {name=l48 lab=fbp_g}
C {lab_pin.sym} 640 150 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 640 120 0 0 {name=l50 lab=vss}
T {MCP1: half copy of MSP into ad (+4%: ad sits a few mV from p; p gain 1.00 to 1.01)} 560 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 120 0 0 {name=MPA w=30u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l55 lab=a}
C {lab_pin.sym} 1440 120 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 1480 90 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1480 120 0 0 {name=l58 lab=vdd}
T {MPA: IA = 50 uA: MA keeps 0 to 50 uA over ip = -45..+55 uA; L=2u as MPCP: a moves 0.45-0.8 V with corner} 1400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 120 0 0 {name=MKA2 w=32u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 90 0 0 {name=l59 lab=a}
C {lab_pin.sym} 1860 120 0 0 {name=l60 lab=dg}
C {lab_pin.sym} 1900 150 0 0 {name=l61 lab=ad}
C {lab_pin.sym} 1900 120 0 0 {name=l62 lab=vss}
T {MKA2: one cascode for MA and MCP1: carries IA constant, so ad stays at vg (p's level) with signal; density of MCGP x 8/9 as before} 1820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 120 0 0 {name=MA w=6u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 90 0 0 {name=l63 lab=ad}
C {lab_pin.sym} 2280 120 0 0 {name=l64 lab=fba_g}
C {lab_pin.sym} 2320 150 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2320 120 0 0 {name=l66 lab=vss}
T {MA: inverting diode of the p path, IA - (I0+ip)/2; its gate ag is a follower below a} 2240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MZA w=12u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l67 lab=y}
C {lab_pin.sym} 180 380 0 0 {name=l68 lab=fba_g}
C {lab_pin.sym} 220 410 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 220 380 0 0 {name=l70 lab=vss}
T {MZA: x2 copy of MA into y: 2IA - I0 - ip} 140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 380 0 0 {name=MPCN w=27u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l71 lab=fbn_d}
C {lab_pin.sym} 600 380 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 640 350 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 640 380 0 0 {name=l74 lab=vdd}
T {MPCN: 45 uA: common-gate and n shunt quiescent current} 560 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=MCGN w=36u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 0 {name=l75 lab=fbn_d}
C {lab_pin.sym} 1020 380 0 0 {name=l76 lab=dg}
C {lab_pin.sym} 1060 410 0 0 {name=l77 lab=n}
C {lab_pin.sym} 1060 380 0 0 {name=l78 lab=vss}
T {MCGN: n common gate, as MCGP} 980 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 380 0 0 {name=MSN w=3u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 350 0 0 {name=l79 lab=n}
C {lab_pin.sym} 1440 380 0 0 {name=l80 lab=fbn_g}
C {lab_pin.sym} 1480 410 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1480 380 0 0 {name=l82 lab=vss}
T {MSN: n shunt, as MSP} 1400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 380 0 0 {name=RCN w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 350 0 0 {name=l83 lab=fbn_d}
C {lab_pin.sym} 1880 410 0 0 {name=l84 lab=cpn}
T {RCN: lead zero of the n loop} 1820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 380 0 0 {name=CCN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 350 0 0 {name=l85 lab=cpn}
C {lab_pin.sym} 2300 410 0 0 {name=l86 lab=vss}
T {CCN: n loop compensation} 2240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MZN w=3.024u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l87 lab=y}
C {lab_pin.sym} 180 640 0 0 {name=l88 lab=fbn_g}
C {lab_pin.sym} 220 670 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l90 lab=vss}
T {MZN: 1:1 copy of MSN into y: I0 + in (+0.8%: n gain 0.998 to 1.005)} 140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 640 0 0 {name=MPY w=14.4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l91 lab=y}
C {lab_pin.sym} 600 640 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 640 610 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 640 640 0 0 {name=l94 lab=vdd}
T {MPY: 2IA - 50 = 50 uA subtracted at y, so z carries 50 uA (-4%: centres iz_off over corners)} 560 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MPRY w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l95 lab=fby_d}
C {lab_pin.sym} 1020 640 0 0 {name=l96 lab=y}
C {lab_pin.sym} 1060 610 0 0 {name=l97 lab=tl}
C {lab_pin.sym} 1060 640 0 0 {name=l98 lab=vdd}
T {MPRY/MPRV: PMOS pair holds y at n (MSN's drain) at every corner; W/L=4 for gm, VSG ~0.6 V keeps rg below tl} 980 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 640 0 0 {name=MPRV w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 670 0 0 {name=l99 lab=rd}
C {lab_pin.sym} 1440 640 0 0 {name=l100 lab=n}
C {lab_pin.sym} 1480 610 0 0 {name=l101 lab=tl}
C {lab_pin.sym} 1480 640 0 0 {name=l102 lab=vdd}
T {MPRV: reference side of the y pair, gate on n} 1400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 640 0 0 {name=MK w=12u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 610 0 0 {name=l103 lab=z}
C {lab_pin.sym} 1860 640 0 0 {name=l104 lab=fby_g}
C {lab_pin.sym} 1900 670 0 0 {name=l105 lab=y}
C {lab_pin.sym} 1900 640 0 0 {name=l106 lab=vss}
T {MK: z cascode (regulated): Rz, carries 50 uA - ip + in (7 to 95 uA with a 30 uA tone at 2 f0)} 1820 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 640 0 0 {name=MPZ w=60u l=4.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 0 {name=l107 lab=z}
C {lab_pin.sym} 2280 640 0 0 {name=l108 lab=pz}
C {lab_pin.sym} 2320 610 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2320 640 0 0 {name=l110 lab=vdd}
T {MPZ: 50 uA z source (5 x MPZR): more than the largest ip - in (43 uA with a 30 uA tone at 2 f0), so MK never cuts off; more costs Rz, Q and f0 at code 0; L=4.5u for Rz (longer gains little in this kit), 12 fingers keep its drain cap small} 2240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MSW1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l111 lab=pg}
C {lab_pin.sym} 180 900 0 0 {name=l112 lab=en}
C {lab_pin.sym} 220 870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l114 lab=vdd}
T {MSW1: power-down: pg to vdd} 140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=MSW2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 930 0 0 {name=l115 lab=pz}
C {lab_pin.sym} 600 900 0 0 {name=l116 lab=en}
C {lab_pin.sym} 640 870 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 640 900 0 0 {name=l118 lab=vdd}
T {MSW2: power-down: pz to vdd} 560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MSW3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l119 lab=ib}
C {lab_pin.sym} 1020 900 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 1060 930 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1060 900 0 0 {name=l122 lab=vss}
T {MSW3: power-down: ib to vss} 980 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 900 0 0 {name=MSW4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 870 0 0 {name=l123 lab=dg}
C {lab_pin.sym} 1440 900 0 0 {name=l124 lab=enb}
C {lab_pin.sym} 1480 930 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1480 900 0 0 {name=l126 lab=vss}
T {MSW4: power-down: diode gate to vss} 1400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 900 0 0 {name=MSW5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l127 lab=fbp_g}
C {lab_pin.sym} 1860 900 0 0 {name=l128 lab=enb}
C {lab_pin.sym} 1900 930 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1900 900 0 0 {name=l130 lab=vss}
T {MSW5: power-down: p shunt gate to vss} 1820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MSW6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l131 lab=fbn_g}
C {lab_pin.sym} 2280 900 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 2320 930 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2320 900 0 0 {name=l134 lab=vss}
T {MSW6: power-down: n shunt gate to vss} 2240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=MSW7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l135 lab=a}
C {lab_pin.sym} 180 1160 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 220 1190 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 220 1160 0 0 {name=l138 lab=vss}
T {MSW7: power-down: a (follower gate) to vss} 140 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1160 0 0 {name=MSW8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 0 {name=l139 lab=fby_d}
C {lab_pin.sym} 600 1160 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 640 1190 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 640 1160 0 0 {name=l142 lab=vss}
T {MSW8: power-down: cascode gate (fby) to vss} 560 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1160 0 0 {name=MB1K w=1.9u l=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l143 lab=kq}
C {lab_pin.sym} 1020 1160 0 0 {name=l144 lab=ib}
C {lab_pin.sym} 1060 1190 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1060 1160 0 0 {name=l146 lab=vss}
T {MB1K: wake: four copies of MB1 (1.9u/1u), 4x more current into pg while hold is high} 980 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1160 0 0 {name=MSK1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1130 0 0 {name=l147 lab=pg}
C {lab_pin.sym} 1440 1160 0 0 {name=l148 lab=hold}
C {lab_pin.sym} 1480 1190 0 0 {name=l149 lab=kq}
C {lab_pin.sym} 1480 1160 0 0 {name=l150 lab=vss}
T {MSK1: ... switched in by hold (kick, then the wake timer)} 1400 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1160 0 0 {name=MPRK w=3u l=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1190 0 0 {name=l151 lab=kr}
C {lab_pin.sym} 1860 1160 0 0 {name=l152 lab=pg}
C {lab_pin.sym} 1900 1130 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1900 1160 0 0 {name=l154 lab=vdd}
T {MPRK: wake: four copies of MPR on pg, same density, so pg reaches its level 5x faster at the same level} 1820 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1160 0 0 {name=MSK2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1130 0 0 {name=l155 lab=kr}
C {lab_pin.sym} 2280 1160 0 0 {name=l156 lab=holdb}
C {lab_pin.sym} 2320 1190 0 0 {name=l157 lab=pg}
C {lab_pin.sym} 2320 1160 0 0 {name=l158 lab=vdd}
T {MSK2: ... switched in by holdb; a PMOS, since an NMOS pass with its source at pg (0.57 V) dropped 0.48 V and left MPRK in triode} 2240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1420 0 0 {name=MSK3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 180 1420 0 0 {name=l160 lab=kick}
C {lab_pin.sym} 220 1450 0 0 {name=l161 lab=dg}
C {lab_pin.sym} 220 1420 0 0 {name=l162 lab=vss}
T {MSK3: kick: source follower that pre-charges the diode gate} 140 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1420 0 0 {name=MPT w=4.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1450 0 0 {name=l163 lab=tl}
C {lab_pin.sym} 600 1420 0 0 {name=l164 lab=pg}
C {lab_pin.sym} 640 1390 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 640 1420 0 0 {name=l166 lab=vdd}
T {MPT: 15 uA tail of the y pair: slews rg over MK's VGS swing with 15 to 115 uA} 560 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1420 0 0 {name=MNRD w=1u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 0 {name=l167 lab=rd}
C {lab_pin.sym} 1020 1420 0 0 {name=l168 lab=rd}
C {lab_pin.sym} 1060 1450 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1060 1420 0 0 {name=l170 lab=vss}
T {MNRD: mirror diode of the y pair; L=3u: rd near rg (low systematic offset) with its pole above the y loop crossing} 980 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1420 0 0 {name=MNRO w=1u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 0 {name=l171 lab=fby_d}
C {lab_pin.sym} 1440 1420 0 0 {name=l172 lab=rd}
C {lab_pin.sym} 1480 1450 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1480 1420 0 0 {name=l174 lab=vss}
T {MNRO: mirror output into rg} 1400 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1420 0 0 {name=MFA w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 0 {name=l175 lab=fd}
C {lab_pin.sym} 1860 1420 0 0 {name=l176 lab=a}
C {lab_pin.sym} 1900 1450 0 0 {name=l177 lab=fba_d}
C {lab_pin.sym} 1900 1420 0 0 {name=l178 lab=vss}
T {MFA: follower a -> ag: a = VGS(MA) + 0.13..0.33 V, room for MKA2 at ff_hot and for MPA at ss_cold; it charges the MA/MZA gates, not the signal} 1820 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1420 0 0 {name=MSS w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 0 {name=l179 lab=fba_d}
C {lab_pin.sym} 2280 1420 0 0 {name=l180 lab=ib}
C {lab_pin.sym} 2320 1450 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 2320 1420 0 0 {name=l182 lab=vss}
T {MSS: 5 uA follower bias from ib} 2240 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1680 0 0 {name=CSA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1650 0 0 {name=l183 lab=a}
C {lab_pin.sym} 200 1710 0 0 {name=l184 lab=fba_d}
T {CSA: 96 fF across MFA: damps the a-node loop (27 deg of margin with 37 fF; a 16 dB peak with none)} 140 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1680 0 0 {name=MSW9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1650 0 0 {name=l185 lab=fba_d}
C {lab_pin.sym} 600 1680 0 0 {name=l186 lab=enb}
C {lab_pin.sym} 640 1710 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 640 1680 0 0 {name=l188 lab=vss}
T {MSW9: power-down: MA/MZA gate (fba) to vss} 560 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1680 0 0 {name=CDG model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1650 0 0 {name=l189 lab=dg}
C {lab_pin.sym} 1040 1710 0 0 {name=l190 lab=vss}
T {CDG: 216 fF on dg: keeps the a-node loop off the p and n loops through the MKA2, MCGP and MCGN gates} 980 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1680 0 0 {name=MSW10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1710 0 0 {name=l195 lab=fd}
C {lab_pin.sym} 1440 1680 0 0 {name=l196 lab=enb}
C {lab_pin.sym} 1480 1650 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1480 1680 0 0 {name=l198 lab=vdd}
T {MSW10: power-down: opens MFA's drain (20u wide, it leaks 0.4 uA at ff 85 C with VGS = 0)} 1400 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1680 0 0 {name=MPVR w=4.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1650 0 0 {name=lmpvrd lab=vdd}
C {lab_pin.sym} 1860 1680 0 0 {name=lmpvrg lab=pg}
C {lab_pin.sym} 1900 1710 0 0 {name=lmpvrs lab=rs}
C {lab_pin.sym} 1900 1680 0 0 {name=lmpvrb lab=vdd}
T {MPVR: 15 uA into the shunt replica} 1820 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1680 0 0 {name=MRS w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1650 0 0 {name=lmrsd lab=rs}
C {lab_pin.sym} 2280 1680 0 0 {name=lmrsg lab=rs}
C {lab_pin.sym} 2320 1710 0 0 {name=lmrss lab=vss}
C {lab_pin.sym} 2320 1680 0 0 {name=lmrsb lab=vss}
T {MRS: replica of MSP (L=0.3u), 1.3 x its density at 10 uA: rs follows the shunt's VGS over process and temperature} 2240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1940 0 0 {name=RV1 w=1u l=204u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1910 0 0 {name=lrv1a lab=rs}
C {lab_pin.sym} 200 1970 0 0 {name=lrv1b lab=vg}
T {RV1: upper leg, 53 kohm (4.5 uA in the divider): vg follows 0.47 of the shunt's VGS, so MCGP keeps 40 mV or more of VDS - VDSsat and vg stays within 0.2-0.3 V} 140 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1940 0 0 {name=MSW12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1910 0 0 {name=lmsw12d lab=n}
C {lab_pin.sym} 1020 1940 0 0 {name=lmsw12g lab=enb}
C {lab_pin.sym} 1060 1970 0 0 {name=lmsw12s lab=vss}
C {lab_pin.sym} 1060 1940 0 0 {name=lmsw12b lab=vss}
T {MSW12: power-down: n to vss (x outputs are off)} 980 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1940 0 0 {name=MSW13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1910 0 0 {name=lmsw13d lab=z}
C {lab_pin.sym} 1440 1940 0 0 {name=lmsw13g lab=enb}
C {lab_pin.sym} 1480 1970 0 0 {name=lmsw13s lab=vss}
C {lab_pin.sym} 1480 1940 0 0 {name=lmsw13b lab=vss}
T {MSW13: power-down: z to vss (MPZ and MK are off)} 1400 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1940 0 0 {name=MSW14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1910 0 0 {name=lmsw14d lab=y}
C {lab_pin.sym} 1860 1940 0 0 {name=lmsw14g lab=enb}
C {lab_pin.sym} 1900 1970 0 0 {name=lmsw14s lab=vss}
C {lab_pin.sym} 1900 1940 0 0 {name=lmsw14b lab=vss}
T {MSW14: power-down: y to vss} 1820 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1940 0 0 {name=MSW15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1910 0 0 {name=lmsw15d lab=ad}
C {lab_pin.sym} 2280 1940 0 0 {name=lmsw15g lab=enb}
C {lab_pin.sym} 2320 1970 0 0 {name=lmsw15s lab=vss}
C {lab_pin.sym} 2320 1940 0 0 {name=lmsw15b lab=vss}
T {MSW15: power-down: ad to vss} 2240 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MSW16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=lmsw16d lab=tl}
C {lab_pin.sym} 180 2200 0 0 {name=lmsw16g lab=enb}
C {lab_pin.sym} 220 2230 0 0 {name=lmsw16s lab=vss}
C {lab_pin.sym} 220 2200 0 0 {name=lmsw16b lab=vss}
T {MSW16: power-down: y pair tail to vss (its gates are at vss)} 140 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2200 0 0 {name=MSW17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2170 0 0 {name=lmsw17d lab=rd}
C {lab_pin.sym} 600 2200 0 0 {name=lmsw17g lab=enb}
C {lab_pin.sym} 640 2230 0 0 {name=lmsw17s lab=vss}
C {lab_pin.sym} 640 2200 0 0 {name=lmsw17b lab=vss}
T {MSW17: power-down: mirror diode rd to vss} 560 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MSW18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=lmsw18d lab=fd}
C {lab_pin.sym} 1020 2200 0 0 {name=lmsw18g lab=enb}
C {lab_pin.sym} 1060 2230 0 0 {name=lmsw18s lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=lmsw18b lab=vss}
T {MSW18: power-down: MFA drain to vss (MSW10 opens it)} 980 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2200 0 0 {name=MSW19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2170 0 0 {name=lmsw19d lab=kq}
C {lab_pin.sym} 1440 2200 0 0 {name=lmsw19g lab=enb}
C {lab_pin.sym} 1480 2230 0 0 {name=lmsw19s lab=vss}
C {lab_pin.sym} 1480 2200 0 0 {name=lmsw19b lab=vss}
T {MSW19: power-down: kick sink node kq to vss} 1400 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2200 0 0 {name=MSW20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2170 0 0 {name=lmsw20d lab=vdd}
C {lab_pin.sym} 1860 2200 0 0 {name=lmsw20g lab=en}
C {lab_pin.sym} 1900 2230 0 0 {name=lmsw20s lab=kr}
C {lab_pin.sym} 1900 2200 0 0 {name=lmsw20b lab=vdd}
T {MSW20: power-down: kick diode node kr to vdd} 1820 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 2200 0 0 {name=CY model=cap_cmim w=6.8u l=6.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 2170 0 0 {name=lcya lab=fby_d}
C {lab_pin.sym} 2300 2230 0 0 {name=lcyb lab=vss}
T {CY: 70 fF on the y amplifier's output: dominant pole of the y loop (phase margin 64 to 68 deg; 13 deg without)} 2240 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2460 0 0 {name=MVS w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=lmvsd lab=vg}
C {lab_pin.sym} 180 2460 0 0 {name=lmvsg lab=ib}
C {lab_pin.sym} 220 2490 0 0 {name=lmvss lab=vss}
C {lab_pin.sym} 220 2460 0 0 {name=lmvsb lab=vss}
T {MVS: 5 uA sink (half of MB0) at vg for MD's current, so the divider alone sets vg} 140 2510 0 0 0.2 0.2 {}
T {Wake-up: hold = en and not ready. The wake timer (MPW into CW, reset by kick and in power-down) ends hold once pg has carried its current for about 50 ns at tt; hold keeps the pg and pz boosts on and drives lgm's kick pin (zref pre-charge and z held at zref). Bias on the left, the timer and its gate to the right.} 0 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2720 0 0 {name=MB2K w=1.9u l=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2690 0 0 {name=lmb2kd lab=kz}
C {lab_pin.sym} 180 2720 0 0 {name=lmb2kg lab=ib}
C {lab_pin.sym} 220 2750 0 0 {name=lmb2ks lab=vss}
C {lab_pin.sym} 220 2720 0 0 {name=lmb2kb lab=vss}
T {MB2K: wake: four copies of MB2, 4x more current into pz while hold is high} 140 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2720 0 0 {name=MSK4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2690 0 0 {name=lmsk4d lab=pz}
C {lab_pin.sym} 600 2720 0 0 {name=lmsk4g lab=hold}
C {lab_pin.sym} 640 2750 0 0 {name=lmsk4s lab=kz}
C {lab_pin.sym} 640 2720 0 0 {name=lmsk4b lab=vss}
T {MSK4: ... switched in by hold} 560 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2720 0 0 {name=MPZRK w=12u l=4.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2750 0 0 {name=lmpzrkd lab=kzr}
C {lab_pin.sym} 1020 2720 0 0 {name=lmpzrkg lab=kzg}
C {lab_pin.sym} 1060 2690 0 0 {name=lmpzrks lab=vdd}
C {lab_pin.sym} 1060 2720 0 0 {name=lmpzrkb lab=vdd}
T {MPZRK: wake: four copies of MPZR, gate and drain joined to pz while hold is high (gate by MSK10, current by MSK5): the z source's gate line (2.4 pF) at its level 5x faster; its gate is off pz otherwise (on pz it moved Q at mid code from 1.75 to 1.84)} 980 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2720 0 0 {name=MSK5 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2750 0 0 {name=lmsk5d lab=pz}
C {lab_pin.sym} 1440 2720 0 0 {name=lmsk5g lab=holdb}
C {lab_pin.sym} 1480 2690 0 0 {name=lmsk5s lab=kzr}
C {lab_pin.sym} 1480 2720 0 0 {name=lmsk5b lab=vdd}
T {MSK5: ... switched in by holdb (PMOS: kzr sits near 0.7 V)} 1400 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2720 0 0 {name=MSW21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2690 0 0 {name=lmsw21d lab=kz}
C {lab_pin.sym} 1860 2720 0 0 {name=lmsw21g lab=enb}
C {lab_pin.sym} 1900 2750 0 0 {name=lmsw21s lab=vss}
C {lab_pin.sym} 1900 2720 0 0 {name=lmsw21b lab=vss}
T {MSW21: power-down: kick sink node kz to vss} 1820 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2720 0 0 {name=MSW22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2750 0 0 {name=lmsw22d lab=kzg}
C {lab_pin.sym} 2280 2720 0 0 {name=lmsw22g lab=hold}
C {lab_pin.sym} 2320 2690 0 0 {name=lmsw22s lab=vdd}
C {lab_pin.sym} 2320 2720 0 0 {name=lmsw22b lab=vdd}
T {MSW22: kick diode's gate kzg to vdd (off) whenever hold is low, in power-down too} 2240 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2980 0 0 {name=MPW w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3010 0 0 {name=lmpwd lab=wt}
C {lab_pin.sym} 180 2980 0 0 {name=lmpwg lab=enb}
C {lab_pin.sym} 220 2950 0 0 {name=lmpws lab=vdd}
C {lab_pin.sym} 220 2980 0 0 {name=lmpwb lab=vdd}
T {MPW: wake timer: about 4 uA from the enable alone (gate on enb: with its gate on pg, the loop pg - wt - hold - pg boost left the operating point unsolved); ends hold about 45 ns after the kick at tt} 140 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 2980 0 0 {name=CW model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 620 2950 0 0 {name=lcwa lab=wt}
C {lab_pin.sym} 620 3010 0 0 {name=lcwb lab=vss}
T {CW: wake timer: 0.34 pF, wt crosses the NOR's threshold about 50 ns after the kick at tt} 560 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2980 0 0 {name=MNW1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2950 0 0 {name=lmnw1d lab=wt}
C {lab_pin.sym} 1020 2980 0 0 {name=lmnw1g lab=kick}
C {lab_pin.sym} 1060 3010 0 0 {name=lmnw1s lab=vss}
C {lab_pin.sym} 1060 2980 0 0 {name=lmnw1b lab=vss}
T {MNW1: wake timer held at zero during the kick} 980 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2980 0 0 {name=MNW2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2950 0 0 {name=lmnw2d lab=wt}
C {lab_pin.sym} 1440 2980 0 0 {name=lmnw2g lab=enb}
C {lab_pin.sym} 1480 3010 0 0 {name=lmnw2s lab=vss}
C {lab_pin.sym} 1480 2980 0 0 {name=lmnw2b lab=vss}
T {MNW2: ... and in power-down (a glitch on en restarts it)} 1400 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3240 0 0 {name=MPN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=lmpn1d lab=hm}
C {lab_pin.sym} 180 3240 0 0 {name=lmpn1g lab=enb}
C {lab_pin.sym} 220 3210 0 0 {name=lmpn1s lab=vdd}
C {lab_pin.sym} 220 3240 0 0 {name=lmpn1b lab=vdd}
T {MPN1: NOR: hn = not (wt or enb), buffered twice into holdb and hold (a slow hold edge let lgm's zref kick sink outlast its source and pulled zref down 0.2 V)} 140 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3240 0 0 {name=MPN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3270 0 0 {name=lmpn2d lab=hn}
C {lab_pin.sym} 600 3240 0 0 {name=lmpn2g lab=wt}
C {lab_pin.sym} 640 3210 0 0 {name=lmpn2s lab=hm}
C {lab_pin.sym} 640 3240 0 0 {name=lmpn2b lab=vdd}
T {MPN2: NOR, series PMOS} 560 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3240 0 0 {name=MNN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3210 0 0 {name=lmnn1d lab=hn}
C {lab_pin.sym} 1020 3240 0 0 {name=lmnn1g lab=wt}
C {lab_pin.sym} 1060 3270 0 0 {name=lmnn1s lab=vss}
C {lab_pin.sym} 1060 3240 0 0 {name=lmnn1b lab=vss}
T {MNN1: NOR} 980 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3240 0 0 {name=MNN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3210 0 0 {name=lmnn2d lab=hn}
C {lab_pin.sym} 1440 3240 0 0 {name=lmnn2g lab=enb}
C {lab_pin.sym} 1480 3270 0 0 {name=lmnn2s lab=vss}
C {lab_pin.sym} 1480 3240 0 0 {name=lmnn2b lab=vss}
T {MNN2: NOR: hold low in power-down} 1400 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 3240 0 0 {name=MPI w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 3270 0 0 {name=lmpid lab=holdb}
C {lab_pin.sym} 1860 3240 0 0 {name=lmpig lab=hn}
C {lab_pin.sym} 1900 3210 0 0 {name=lmpis lab=vdd}
C {lab_pin.sym} 1900 3240 0 0 {name=lmpib lab=vdd}
T {MPI: holdb for the PMOS kick switches} 1820 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3240 0 0 {name=MNI w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3210 0 0 {name=lmnid lab=holdb}
C {lab_pin.sym} 2280 3240 0 0 {name=lmnig lab=hn}
C {lab_pin.sym} 2320 3270 0 0 {name=lmnis lab=vss}
C {lab_pin.sym} 2320 3240 0 0 {name=lmnib lab=vss}
T {MNI: inverter} 2240 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3500 0 0 {name=MSK10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 0 {name=lmsk10d lab=kzg}
C {lab_pin.sym} 180 3500 0 0 {name=lmsk10g lab=hold}
C {lab_pin.sym} 220 3530 0 0 {name=lmsk10s lab=pz}
C {lab_pin.sym} 220 3500 0 0 {name=lmsk10b lab=vss}
T {MSK10: joins MPZRK's gate to pz while hold is high; an NMOS, since a PMOS pass stalls near |VTP| above pz (pz fell to 0.25 V at ss_cold)} 140 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3500 0 0 {name=MSW23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3530 0 0 {name=lmsw23d lab=kzr}
C {lab_pin.sym} 600 3500 0 0 {name=lmsw23g lab=hold}
C {lab_pin.sym} 640 3470 0 0 {name=lmsw23s lab=vdd}
C {lab_pin.sym} 640 3500 0 0 {name=lmsw23b lab=vdd}
T {MSW23: kick diode's drain kzr to vdd whenever hold is low} 560 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 3500 0 0 {name=MPO w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 3530 0 0 {name=lmpod lab=hold}
C {lab_pin.sym} 1860 3500 0 0 {name=lmpog lab=holdb}
C {lab_pin.sym} 1900 3470 0 0 {name=lmpos lab=vdd}
C {lab_pin.sym} 1900 3500 0 0 {name=lmpob lab=vdd}
T {MPO: hold driver: lgm's kick pin (MSK 20u, MKP/MKN, MSN1), MSK1, MSK4, MSK10; at 4u/2u the enabled operating point failed at ss_cold} 1820 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3500 0 0 {name=MNO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3470 0 0 {name=lmnod lab=hold}
C {lab_pin.sym} 2280 3500 0 0 {name=lmnog lab=holdb}
C {lab_pin.sym} 2320 3530 0 0 {name=lmnos lab=vss}
C {lab_pin.sym} 2320 3500 0 0 {name=lmnob lab=vss}
T {MNO: hold driver} 2240 3550 0 0 0.2 0.2 {}

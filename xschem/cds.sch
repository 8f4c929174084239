v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cds: NMOS current-differencing stage, iz = ip - in (after Hu et al., section 2.1)} -200 -560 0 0 0.5 0.5 {}
T {Levels: p, n, ad and y all sit at vg (MCGP, MCGN, MKA2 from dg; y by the MPRY/MPRV loop), so every NMOS copy sees its reference's VDS.
Top band: bias (ib, pg, pz, dg, vg) on the left, then the p path (common gate MCGP, shunt MSP), its inversion at ad/a (MCP1, MKA2, MA, follower MFA) and the y node (MZA, MZN, MPY) under the z cascode MK.
Second band: the n path (MCGN, MSN, copy MZN into y) and the y amplifier (MPT, MPRV/MPRY, MNRD/MNRO) that holds y at n. Third band: power-down switches. Bottom band: wake-up.
Loop breaks, joined in cdta: fbp, fbn (virtual grounds), fby (y regulation: amplifier out to MK gate), fba (a-node follower out to MA/MZA gates).} -200 -500 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 2 0 {name=p8 lab=vdd}
C {iopin.sym} -200 160 2 0 {name=p9 lab=vss}
N -200 -300 5840 -300 {lab=vdd}
N -200 160 5840 160 {lab=vss}
N 380 -250 5480 -250 {lab=pg}
T {pg} 5440 -270 0 0 0.2 0.2 {}
C {ipin.sym} -120 10 0 0 {name=p4 lab=ib}
N -120 10 -20 10 {lab=ib}
N -20 10 20 10 {lab=ib}
N 20 10 20 30 {lab=ib}
N -20 10 -20 60 {lab=ib}
N 20 10 780 10 {lab=ib}
N 380 10 380 60 {lab=ib}
N 780 10 780 60 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MB0 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 60 20 90 {lab=vss}
N 20 90 20 160 {lab=vss}
T {MB0: ib end: 10 uA diode, 2u/1u
puts the pin at 0.42 V (tt)} 90 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MB1 w=1.9u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 60 420 90 {lab=vss}
N 420 90 420 160 {lab=vss}
T {MB1: copy of ib into the PMOS reference
diode; 5% narrow: its drain sits 0.15-0.3 V
above MB0's and reads 4-9% high (tt-ff)} 490 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPR w=3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -200 420 -230 {lab=vdd}
N 420 -230 420 -300 {lab=vdd}
N 380 -250 380 -200 {lab=pg}
N 380 -200 380 -140 {lab=pg}
N 380 -140 420 -140 {lab=pg}
N 420 -170 420 -140 {lab=pg}
N 420 -140 420 30 {lab=pg}
C {lab_wire.sym} 420 -60 0 0 {name=lw1 lab=pg}
T {MPR: PMOS reference, 3u/1u per
10 uA unit for every DC source on pg} 490 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MB2 w=1.9u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 60 820 90 {lab=vss}
N 820 90 820 160 {lab=vss}
T {MB2: copy of ib into the long-L z
reference, trimmed as MB1 so MPZ
tracks the pg sources} 890 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPZR w=12u l=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -200 820 -230 {lab=vdd}
N 820 -230 820 -300 {lab=vdd}
N 780 -200 780 -140 {lab=pz}
N 780 -140 820 -140 {lab=pz}
N 820 -170 820 -140 {lab=pz}
N 820 -140 820 30 {lab=pz}
C {lab_wire.sym} 820 -60 0 0 {name=lw2 lab=pz}
T {MPZR: z source reference:
L=4.5u as MPZ} 890 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -50 0 0 {name=CDG model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 1200 -110 1480 -110 {lab=dg}
N 1200 -110 1200 -80 {lab=dg}
N 1200 -20 1200 160 {lab=vss}
C {lab_wire.sym} 1300 -110 0 0 {name=lw3 lab=dg}
T {CDG: 216 fF on dg: keeps the
a-node loop off the p and n loops
through the MKA2, MCGP and
MCGN gates} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPD w=1.6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -200 1520 -230 {lab=vdd}
N 1520 -230 1520 -300 {lab=vdd}
N 1480 -250 1480 -200 {lab=pg}
N 1520 -170 1520 -110 {lab=dg}
N 1520 -110 1520 -90 {lab=dg}
T {MPD: 5 uA into the level diode
(5% wide against the MB1 trim)} 1590 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -60 0 0 {name=MD w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 -60 1480 -110 {lab=dg}
N 1480 -110 1520 -110 {lab=dg}
C {lab_pin.sym} 1520 -60 2 0 {name=lb1 lab=vss}
T {MD: level diode at 5 uA: same density
as MCGP/MCGN (0.8 um/uA) so p, n sit
on vg; MVS takes its current back
out of vg} 1590 -150 0 0 0.15 0.15 {}
N 1520 -30 1520 0 {lab=vg}
N 1520 0 1800 0 {lab=vg}
N 1800 -30 1800 0 {lab=vg}
N 1800 0 1800 30 {lab=vg}
N 1800 90 1800 160 {lab=vss}
N 1800 0 2120 0 {lab=vg}
C {lab_wire.sym} 1650 0 0 0 {name=lw4 lab=vg}
C {sg13g2_pr/rppd.sym} 1800 -60 0 0 {name=RV1 w=1u l=204u model=rppd body=vss spiceprefix=X b=0 m=1}
T {RV1: upper leg, 53 kohm (4.5 uA in the
divider): vg follows 0.47 of the shunt's
VGS, so MCGP keeps 40 mV or more of
VDS - VDSsat and vg stays within 0.2-0.3 V} 1570 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 60 0 0 {name=RV2 w=1u l=181u model=rppd body=vss spiceprefix=X b=0 m=1}
T {RV2: lower leg, 47 kohm: vg = 0.47 rs,
a ratio, so the resistor corner moves
it little: 0.24 V at ff 85 C to
0.30 V at ss -20 C} 1570 25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=MVS w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 0 2120 30 {lab=vg}
N 2120 60 2120 90 {lab=vss}
N 2120 90 2120 160 {lab=vss}
C {lab_pin.sym} 2080 60 0 0 {name=lg1 lab=ib}
T {MVS: 5 uA sink (half of MB0)
at vg for MD's current, so
the divider alone sets vg} 2190 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPVR w=4.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -200 2420 -230 {lab=vdd}
N 2420 -230 2420 -300 {lab=vdd}
N 2380 -250 2380 -200 {lab=pg}
N 2420 -170 2420 -90 {lab=rs}
N 1800 -90 2420 -90 {lab=rs}
N 2420 -90 2420 0 {lab=rs}
N 2420 0 2420 30 {lab=rs}
C {lab_wire.sym} 2000 -90 0 0 {name=lw5 lab=rs}
T {MPVR: 15 uA into the
shunt replica} 2490 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=MRS w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 60 2380 0 {lab=rs}
N 2380 0 2420 0 {lab=rs}
N 2420 60 2420 90 {lab=vss}
N 2420 90 2420 160 {lab=vss}
T {MRS: replica of MSP (L=0.3u),
1.3 x its density at 10 uA: rs
follows the shunt's VGS over
process and temperature} 2490 40 0 0 0.15 0.15 {}
C {iopin.sym} 2700 0 2 0 {name=p1 lab=p}
N 2700 0 2920 0 {lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=MPCP w=27u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 -200 2920 -230 {lab=vdd}
N 2920 -230 2920 -300 {lab=vdd}
N 2880 -250 2880 -200 {lab=pg}
N 2920 -170 2920 -140 {lab=fbp_d}
N 2920 -140 2920 -90 {lab=fbp_d}
T {MPCP: 45 uA: common-gate and p shunt
quiescent current; L=2u for rds at fbp_d} 2990 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -60 0 0 {name=MCGP w=36u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -60 0 0 {name=lg2 lab=dg}
C {lab_pin.sym} 2920 -60 2 0 {name=lb2 lab=vss}
N 2920 -30 2920 0 {lab=p}
N 2920 0 2920 30 {lab=p}
T {MCGP: p common gate: 36u for a VDSsat
of 0.15 V at ff 85 C (its drain is only
VGS(MSP) - vg above its source)} 2990 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 60 0 0 {name=MSP w=3u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 60 2920 90 {lab=vss}
N 2920 90 2920 160 {lab=vss}
T {MSP: p shunt: 45 uA +- 30 uA DC +- signal;
L=0.3u: this kit's short-channel Vth rise
lifts its VGS 35 mV above L=0.5u,
room for MCGP} 2990 35 0 0 0.15 0.15 {}
C {ipin.sym} 2800 60 0 0 {name=p11 lab=fbp_g}
N 2800 60 2860 60 {lab=fbp_g}
N 2860 60 2880 60 {lab=fbp_g}
N 2860 60 2860 125 {lab=fbp_g}
N 2860 125 3580 125 {lab=fbp_g}
N 3580 125 3580 60 {lab=fbp_g}
N 2920 -140 3300 -140 {lab=fbp_d}
N 3300 -140 3540 -140 {lab=fbp_d}
C {opin.sym} 3540 -140 0 0 {name=p10 lab=fbp_d}
C {sg13g2_pr/rppd.sym} 3300 -110 0 0 {name=RCP w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3300 -80 3300 -50 {lab=cpp}
C {lab_wire.sym} 3300 -65 0 0 {name=lw6 lab=cpp}
C {sg13g2_pr/cap_cmim.sym} 3300 -20 0 0 {name=CCP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 3300 10 3300 160 {lab=vss}
T {RCP: lead zero of the p
loop: 5.2 kohm with CCP} 3370 -200 0 0 0.15 0.15 {}
T {CCP: p loop compensation,
about 150 fF at fbp_d} 3370 40 0 0 0.15 0.15 {}
T {fbp_d and fbp_g: joined in cdta (p loop)} 3370 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 60 0 0 {name=MCP1 w=1.56u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 0 3620 30 {lab=ad}
N 3620 60 3620 90 {lab=vss}
N 3620 90 3620 160 {lab=vss}
T {MCP1: half copy of MSP into ad
(+4%: ad sits a few mV from p;
p gain 1.00 to 1.01)} 3690 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -200 0 0 {name=MPA w=30u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3920 -200 3920 -230 {lab=vdd}
N 3920 -230 3920 -300 {lab=vdd}
N 3880 -250 3880 -200 {lab=pg}
N 3920 -170 3920 -130 {lab=a}
N 3920 -130 3920 -90 {lab=a}
T {MPA: IA = 50 uA: MA keeps 0 to 50 uA
over ip = -45..+55 uA; L=2u as MPCP:
a moves 0.45-0.8 V with corner} 3990 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -60 0 0 {name=MKA2 w=32u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -60 0 0 {name=lg3 lab=dg}
C {lab_pin.sym} 3920 -60 2 0 {name=lb3 lab=vss}
N 3920 -30 3920 0 {lab=ad}
T {MKA2: one cascode for MA and MCP1:
carries IA constant, so ad stays at
vg (p's level) with signal; density
of MCGP x 8/9 as before} 3990 -110 0 0 0.15 0.15 {}
N 3620 0 3920 0 {lab=ad}
N 3920 0 4220 0 {lab=ad}
N 4220 0 4220 30 {lab=ad}
C {lab_wire.sym} 3750 0 0 0 {name=lw7 lab=ad}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 60 0 0 {name=MA w=6u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4220 60 4220 90 {lab=vss}
N 4220 90 4220 160 {lab=vss}
T {MA: inverting diode of the p path,
IA - (I0+ip)/2; its gate ag is a
follower below a} 4290 50 0 0 0.15 0.15 {}
C {ipin.sym} 4140 125 0 0 {name=p17 lab=fba_g}
N 4140 125 4180 125 {lab=fba_g}
N 4180 60 4180 125 {lab=fba_g}
N 4180 125 5180 125 {lab=fba_g}
N 5180 125 5180 60 {lab=fba_g}
N 3920 -130 4500 -130 {lab=a}
N 4500 -130 4640 -130 {lab=a}
N 4640 -130 4640 -60 {lab=a}
N 4640 -60 4680 -60 {lab=a}
C {lab_wire.sym} 4100 -130 0 0 {name=lw8 lab=a}
C {sg13g2_pr/cap_cmim.sym} 4500 -60 0 0 {name=CSA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 4500 -130 4500 -90 {lab=a}
N 4500 -30 4500 0 {lab=fba_d}
N 4500 0 4720 0 {lab=fba_d}
T {CSA: 96 fF across MFA: damps the
a-node loop (27 deg of margin with
37 fF; a 16 dB peak with none)} 4330 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -60 0 0 {name=MFA w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4720 -90 4720 -120 {lab=fd}
N 4720 -120 4760 -120 {lab=fd}
C {lab_pin.sym} 4760 -120 2 0 {name=ld1 lab=fd}
C {lab_pin.sym} 4720 -60 2 0 {name=lb4 lab=vss}
N 4720 -30 4720 0 {lab=fba_d}
N 4720 0 4720 30 {lab=fba_d}
T {MFA: follower a -> ag: a = VGS(MA)
+ 0.13..0.33 V, room for MKA2 at ff_hot
and for MPA at ss_cold; it charges the
MA/MZA gates, not the signal} 4790 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 60 0 0 {name=MSS w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 60 0 0 {name=lg4 lab=ib}
N 4720 60 4720 90 {lab=vss}
N 4720 90 4720 160 {lab=vss}
T {MSS: 5 uA follower
bias from ib} 4790 40 0 0 0.15 0.15 {}
N 4720 0 4980 0 {lab=fba_d}
C {opin.sym} 4980 0 0 0 {name=p16 lab=fba_d}
T {fba_d and fba_g: joined in cdta} 4790 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 60 0 0 {name=MZA w=12u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5220 0 5220 30 {lab=y}
N 5220 60 5220 90 {lab=vss}
N 5220 90 5220 160 {lab=vss}
T {MZA: x2 copy of MA
into y: 2IA - I0 - ip} 5290 40 0 0 0.15 0.15 {}
N 5220 0 5520 0 {lab=y}
N 5520 0 5820 0 {lab=y}
N 5820 0 6100 0 {lab=y}
N 6100 0 6100 580 {lab=y}
C {lab_wire.sym} 5400 0 0 0 {name=lw9 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -200 0 0 {name=MPY w=14.4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5520 -200 5520 -230 {lab=vdd}
N 5520 -230 5520 -300 {lab=vdd}
N 5480 -250 5480 -200 {lab=pg}
N 5520 -170 5520 0 {lab=y}
T {MPY: 2IA - 50 = 50 uA subtracted
at y, so z carries 50 uA (-4%:
centres iz_off over corners)} 5590 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -60 0 0 {name=MK w=12u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5820 -30 5820 0 {lab=y}
C {lab_pin.sym} 5820 -60 2 0 {name=lb5 lab=vss}
C {ipin.sym} 5760 -60 0 0 {name=p15 lab=fby_g}
N 5760 -60 5780 -60 {lab=fby_g}
T {MK: z cascode (regulated): Rz, carries
50 uA - ip + in (7 to 95 uA with a
30 uA tone at 2 f0)} 5890 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -200 0 0 {name=MPZ w=60u l=4.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 -200 5820 -230 {lab=vdd}
N 5820 -230 5820 -300 {lab=vdd}
C {lab_pin.sym} 5780 -200 0 0 {name=lg5 lab=pz}
N 5820 -170 5820 -130 {lab=z}
N 5820 -130 5820 -90 {lab=z}
N 5820 -130 6200 -130 {lab=z}
C {opin.sym} 6200 -130 0 0 {name=p3 lab=z}
T {MPZ: 50 uA z source (5 x MPZR): more than the
largest ip - in (43 uA with a 30 uA tone at 2 f0),
so MK never cuts off; more costs Rz, Q and f0 at
code 0; L=4.5u for Rz (longer gains little in this
kit), 12 fingers keep its drain cap small} 5890 -245 0 0 0.15 0.15 {}
C {lab_pin.sym} 2700 340 0 0 {name=lr1 lab=vdd}
C {lab_pin.sym} 2700 800 0 0 {name=lr2 lab=vss}
N 2700 340 4700 340 {lab=vdd}
N 2700 800 5840 800 {lab=vss}
C {iopin.sym} 2700 640 2 0 {name=p2 lab=n}
N 2700 640 2920 640 {lab=n}
C {lab_wire.sym} 2800 640 0 0 {name=lw10 lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 440 0 0 {name=MPCN w=27u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 440 2920 410 {lab=vdd}
N 2920 410 2920 340 {lab=vdd}
C {lab_pin.sym} 2880 440 0 0 {name=lg6 lab=pg}
N 2920 470 2920 500 {lab=fbn_d}
N 2920 500 2920 550 {lab=fbn_d}
T {MPCN: 45 uA: common-gate
and n shunt quiescent current} 2990 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 580 0 0 {name=MCGN w=36u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 580 0 0 {name=lg7 lab=dg}
C {lab_pin.sym} 2920 580 2 0 {name=lb6 lab=vss}
N 2920 610 2920 640 {lab=n}
N 2920 640 2920 670 {lab=n}
T {MCGN: n common gate, as MCGP} 2990 535 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 700 0 0 {name=MSN w=3u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 700 2920 730 {lab=vss}
N 2920 730 2920 800 {lab=vss}
T {MSN: n shunt, as MSP} 2990 700 0 0 0.15 0.15 {}
C {ipin.sym} 2800 700 0 0 {name=p13 lab=fbn_g}
N 2800 700 2860 700 {lab=fbn_g}
N 2860 700 2880 700 {lab=fbn_g}
N 2860 700 2860 765 {lab=fbn_g}
N 2860 765 5180 765 {lab=fbn_g}
N 5180 765 5180 700 {lab=fbn_g}
N 2920 500 3300 500 {lab=fbn_d}
N 3300 500 3540 500 {lab=fbn_d}
C {opin.sym} 3540 500 0 0 {name=p12 lab=fbn_d}
T {fbn_d and fbn_g: joined in cdta (n loop)} 3370 475 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3300 530 0 0 {name=RCN w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3300 560 3300 590 {lab=cpn}
C {lab_wire.sym} 3300 575 0 0 {name=lw11 lab=cpn}
C {sg13g2_pr/cap_cmim.sym} 3300 620 0 0 {name=CCN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 3300 650 3300 800 {lab=vss}
T {RCN: lead zero
of the n loop} 3370 510 0 0 0.15 0.15 {}
T {CCN: n loop
compensation} 3370 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 440 0 0 {name=MPT w=4.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4120 440 4120 410 {lab=vdd}
N 4120 410 4120 340 {lab=vdd}
C {lab_pin.sym} 4080 440 0 0 {name=lg8 lab=pg}
N 4120 470 4120 500 {lab=tl}
T {MPT: 15 uA tail of the y pair:
slews rg over MK's VGS swing
with 15 to 115 uA} 4190 420 0 0 0.15 0.15 {}
N 3920 500 4120 500 {lab=tl}
N 4120 500 4320 500 {lab=tl}
N 3920 500 3920 550 {lab=tl}
N 4320 500 4320 550 {lab=tl}
C {lab_wire.sym} 4020 500 0 0 {name=lw12 lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 580 0 0 {name=MPRV w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2740 640 2740 785 {lab=n}
N 2740 785 3860 785 {lab=n}
N 3860 785 3860 580 {lab=n}
N 3860 580 3880 580 {lab=n}
C {lab_pin.sym} 3920 580 2 0 {name=lb7 lab=vdd}
T {MPRV: reference side of
the y pair, gate on n} 3700 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 580 0 1 {name=MPRY w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 580 0 0 {name=lb8 lab=vdd}
T {MPRY/MPRV: PMOS pair holds y at n (MSN's drain) at
every corner; W/L=4 for gm, VSG ~0.6 V keeps rg below tl} 4390 520 0 0 0.15 0.15 {}
N 3920 610 3920 640 {lab=rd}
N 3920 640 3920 670 {lab=rd}
N 3920 640 4000 640 {lab=rd}
N 4000 640 4000 700 {lab=rd}
C {lab_wire.sym} 3970 640 0 0 {name=lw13 lab=rd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 700 0 1 {name=MNRD w=1u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 700 3920 730 {lab=vss}
N 3920 730 3920 800 {lab=vss}
T {MNRD: mirror diode of the y pair; L=3u:
rd near rg (low systematic offset) with
its pole above the y loop crossing} 3500 690 0 0 0.15 0.15 {}
N 3960 700 4000 700 {lab=rd}
N 4000 700 4280 700 {lab=rd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 700 0 0 {name=MNRO w=1u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 700 4320 730 {lab=vss}
N 4320 730 4320 800 {lab=vss}
T {MNRO: mirror
output into rg} 4130 715 0 0 0.15 0.15 {}
N 4320 610 4320 640 {lab=fby_d}
N 4320 640 4320 670 {lab=fby_d}
N 4320 640 4600 640 {lab=fby_d}
N 4600 640 4800 640 {lab=fby_d}
C {opin.sym} 4800 640 0 0 {name=p14 lab=fby_d}
T {fby_d and fby_g: joined in cdta (y loop)} 4650 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4600 700 0 0 {name=CY model=cap_cmim w=6.8u l=6.8u m=1 spiceprefix=X}
N 4600 640 4600 670 {lab=fby_d}
N 4600 730 4600 800 {lab=vss}
T {CY: 70 fF on the y amplifier's output:
dominant pole of the y loop (phase
margin 64 to 68 deg; 13 deg without)} 4700 690 0 0 0.15 0.15 {}
N 4360 580 5220 580 {lab=y}
N 5220 580 6100 580 {lab=y}
C {lab_wire.sym} 5700 580 0 0 {name=lw14 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 700 0 0 {name=MZN w=3.024u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5220 580 5220 670 {lab=y}
N 5220 700 5220 730 {lab=vss}
N 5220 730 5220 800 {lab=vss}
T {MZN: 1:1 copy of MSN into y:
I0 + in (+0.8%: n gain
0.998 to 1.005)} 5290 665 0 0 0.15 0.15 {}
T {Power-down: en low, enb high} -200 900 0 0 0.25 0.25 {}
C {ipin.sym} -300 1000 0 0 {name=p5 lab=en}
C {ipin.sym} -300 1060 0 0 {name=p6 lab=enb}
C {ipin.sym} -300 1120 0 0 {name=p7 lab=kick}
C {lab_pin.sym} -200 940 0 0 {name=lr3 lab=vdd}
N -200 940 1120 940 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSW1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1000 20 970 {lab=vdd}
N 20 970 20 940 {lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=lg10 lab=en}
N 20 1030 20 1060 {lab=pg}
C {lab_pin.sym} 20 1060 2 0 {name=ld2 lab=pg}
T {MSW1: power-down:
pg to vdd} 90 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=MSW2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1000 380 970 {lab=vdd}
N 380 970 380 940 {lab=vdd}
C {lab_pin.sym} 340 1000 0 0 {name=lg11 lab=en}
N 380 1030 380 1060 {lab=pz}
C {lab_pin.sym} 380 1060 2 0 {name=ld3 lab=pz}
T {MSW2: power-down:
pz to vdd} 450 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MSW20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1000 740 970 {lab=vdd}
N 740 970 740 940 {lab=vdd}
C {lab_pin.sym} 700 1000 0 0 {name=lg12 lab=en}
N 740 1030 740 1060 {lab=kr}
C {lab_pin.sym} 740 1060 2 0 {name=ld4 lab=kr}
T {MSW20: power-down:
kick diode node kr to vdd} 810 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 0 0 {name=MSW10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 1000 1100 970 {lab=vdd}
N 1100 970 1100 940 {lab=vdd}
C {lab_pin.sym} 1060 1000 0 0 {name=lg13 lab=enb}
N 1100 1030 1100 1060 {lab=fd}
C {lab_pin.sym} 1100 1060 2 0 {name=ld5 lab=fd}
T {MSW10: power-down: opens MFA's drain
(20u wide, it leaks 0.4 uA at ff 85 C
with VGS = 0)} 1170 980 0 0 0.15 0.15 {}
C {lab_pin.sym} -200 1280 0 0 {name=lr4 lab=vss}
N -200 1280 5440 1280 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MSW3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1150 20 1120 {lab=ib}
C {lab_pin.sym} 20 1120 2 0 {name=ld6 lab=ib}
C {lab_pin.sym} -20 1180 0 0 {name=lg14 lab=enb}
N 20 1180 20 1210 {lab=vss}
N 20 1210 20 1280 {lab=vss}
T {MSW3: power-down:
ib to vss} 90 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1180 0 0 {name=MSW4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1150 380 1120 {lab=dg}
C {lab_pin.sym} 380 1120 2 0 {name=ld7 lab=dg}
C {lab_pin.sym} 340 1180 0 0 {name=lg15 lab=enb}
N 380 1180 380 1210 {lab=vss}
N 380 1210 380 1280 {lab=vss}
T {MSW4: power-down:
diode gate to vss} 450 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1180 0 0 {name=MSW5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1150 740 1120 {lab=fbp_g}
C {lab_pin.sym} 740 1120 2 0 {name=ld8 lab=fbp_g}
C {lab_pin.sym} 700 1180 0 0 {name=lg16 lab=enb}
N 740 1180 740 1210 {lab=vss}
N 740 1210 740 1280 {lab=vss}
T {MSW5: power-down:
p shunt gate to vss} 810 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1180 0 0 {name=MSW6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1150 1100 1120 {lab=fbn_g}
C {lab_pin.sym} 1100 1120 2 0 {name=ld9 lab=fbn_g}
C {lab_pin.sym} 1060 1180 0 0 {name=lg17 lab=enb}
N 1100 1180 1100 1210 {lab=vss}
N 1100 1210 1100 1280 {lab=vss}
T {MSW6: power-down:
n shunt gate to vss} 1170 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1180 0 0 {name=MSW7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1150 1460 1120 {lab=a}
C {lab_pin.sym} 1460 1120 2 0 {name=ld10 lab=a}
C {lab_pin.sym} 1420 1180 0 0 {name=lg18 lab=enb}
N 1460 1180 1460 1210 {lab=vss}
N 1460 1210 1460 1280 {lab=vss}
T {MSW7: power-down: a
(follower gate) to vss} 1530 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1180 0 0 {name=MSW8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 1150 1820 1120 {lab=fby_d}
C {lab_pin.sym} 1820 1120 2 0 {name=ld11 lab=fby_d}
C {lab_pin.sym} 1780 1180 0 0 {name=lg19 lab=enb}
N 1820 1180 1820 1210 {lab=vss}
N 1820 1210 1820 1280 {lab=vss}
T {MSW8: power-down: cascode
gate (fby) to vss} 1890 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1180 0 0 {name=MSW9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1150 2180 1120 {lab=fba_d}
C {lab_pin.sym} 2180 1120 2 0 {name=ld12 lab=fba_d}
C {lab_pin.sym} 2140 1180 0 0 {name=lg20 lab=enb}
N 2180 1180 2180 1210 {lab=vss}
N 2180 1210 2180 1280 {lab=vss}
T {MSW9: power-down: MA/MZA
gate (fba) to vss} 2250 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1180 0 0 {name=MSW12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 1150 2540 1120 {lab=n}
C {lab_pin.sym} 2540 1120 2 0 {name=ld13 lab=n}
C {lab_pin.sym} 2500 1180 0 0 {name=lg21 lab=enb}
N 2540 1180 2540 1210 {lab=vss}
N 2540 1210 2540 1280 {lab=vss}
T {MSW12: power-down: n to
vss (x outputs are off)} 2610 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1180 0 0 {name=MSW13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 1150 2900 1120 {lab=z}
C {lab_pin.sym} 2900 1120 2 0 {name=ld14 lab=z}
C {lab_pin.sym} 2860 1180 0 0 {name=lg22 lab=enb}
N 2900 1180 2900 1210 {lab=vss}
N 2900 1210 2900 1280 {lab=vss}
T {MSW13: power-down: z to
vss (MPZ and MK are off)} 2970 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1180 0 0 {name=MSW14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3260 1150 3260 1120 {lab=y}
C {lab_pin.sym} 3260 1120 2 0 {name=ld15 lab=y}
C {lab_pin.sym} 3220 1180 0 0 {name=lg23 lab=enb}
N 3260 1180 3260 1210 {lab=vss}
N 3260 1210 3260 1280 {lab=vss}
T {MSW14: power-down:
y to vss} 3330 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1180 0 0 {name=MSW15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 1150 3620 1120 {lab=ad}
C {lab_pin.sym} 3620 1120 2 0 {name=ld16 lab=ad}
C {lab_pin.sym} 3580 1180 0 0 {name=lg24 lab=enb}
N 3620 1180 3620 1210 {lab=vss}
N 3620 1210 3620 1280 {lab=vss}
T {MSW15: power-down:
ad to vss} 3690 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 1180 0 0 {name=MSW16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3980 1150 3980 1120 {lab=tl}
C {lab_pin.sym} 3980 1120 2 0 {name=ld17 lab=tl}
C {lab_pin.sym} 3940 1180 0 0 {name=lg25 lab=enb}
N 3980 1180 3980 1210 {lab=vss}
N 3980 1210 3980 1280 {lab=vss}
T {MSW16: power-down: y pair tail
to vss (its gates are at vss)} 4050 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1180 0 0 {name=MSW17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 1150 4340 1120 {lab=rd}
C {lab_pin.sym} 4340 1120 2 0 {name=ld18 lab=rd}
C {lab_pin.sym} 4300 1180 0 0 {name=lg26 lab=enb}
N 4340 1180 4340 1210 {lab=vss}
N 4340 1210 4340 1280 {lab=vss}
T {MSW17: power-down: mirror
diode rd to vss} 4410 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 1180 0 0 {name=MSW18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4700 1150 4700 1120 {lab=fd}
C {lab_pin.sym} 4700 1120 2 0 {name=ld19 lab=fd}
C {lab_pin.sym} 4660 1180 0 0 {name=lg27 lab=enb}
N 4700 1180 4700 1210 {lab=vss}
N 4700 1210 4700 1280 {lab=vss}
T {MSW18: power-down: MFA drain
to vss (MSW10 opens it)} 4770 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 1180 0 0 {name=MSW19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5060 1150 5060 1120 {lab=kq}
C {lab_pin.sym} 5060 1120 2 0 {name=ld20 lab=kq}
C {lab_pin.sym} 5020 1180 0 0 {name=lg28 lab=enb}
N 5060 1180 5060 1210 {lab=vss}
N 5060 1210 5060 1280 {lab=vss}
T {MSW19: power-down: kick
sink node kq to vss} 5130 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1180 0 0 {name=MSW21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5420 1150 5420 1120 {lab=kz}
C {lab_pin.sym} 5420 1120 2 0 {name=ld21 lab=kz}
C {lab_pin.sym} 5380 1180 0 0 {name=lg29 lab=enb}
N 5420 1180 5420 1210 {lab=vss}
N 5420 1210 5420 1280 {lab=vss}
T {MSW21: power-down: kick
sink node kz to vss} 5490 1145 0 0 0.15 0.15 {}
T {Wake-up: hold = en and not ready. The wake timer (MPW into CW, reset by kick and in power-down) ends hold once pg has carried its current for about 50 ns at tt;
hold keeps the pg and pz boosts on and drives lgm's kick pin (zref pre-charge and z held at zref). Boosts of pg and pz on the left, the timer and its gate to the right.} -200 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 1400 0 0 {name=lr5 lab=vdd}
C {lab_pin.sym} -200 1940 0 0 {name=lr6 lab=vss}
N -200 1400 4940 1400 {lab=vdd}
N -200 1940 4940 1940 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1520 0 0 {name=MPRK w=3u l=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 320 1520 320 1490 {lab=vdd}
N 320 1490 320 1400 {lab=vdd}
C {lab_pin.sym} 280 1520 0 0 {name=lg30 lab=pg}
N 320 1550 320 1590 {lab=kr}
C {lab_wire.sym} 320 1570 0 0 {name=lw15 lab=kr}
T {MPRK: wake: four copies of MPR on pg,
same density, so pg reaches its level
5x faster at the same level} 390 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1620 0 0 {name=MSK2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1620 0 0 {name=lg31 lab=holdb}
C {lab_pin.sym} 320 1620 2 0 {name=lb9 lab=vdd}
N 320 1650 320 1680 {lab=pg}
N 320 1680 320 1710 {lab=pg}
N 320 1680 240 1680 {lab=pg}
C {lab_pin.sym} 240 1680 0 0 {name=lg32 lab=pg}
T {MSK2: ... switched in by holdb; a PMOS,
since an NMOS pass with its source at
pg (0.57 V) dropped 0.48 V and left
MPRK in triode} 390 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1740 0 0 {name=MSK1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1740 0 0 {name=lg33 lab=hold}
C {lab_pin.sym} 320 1740 2 0 {name=lb10 lab=vss}
N 320 1770 320 1810 {lab=kq}
C {lab_wire.sym} 320 1790 0 0 {name=lw16 lab=kq}
T {MSK1: ... switched in by hold
(kick, then the wake timer)} 390 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1840 0 0 {name=MB1K w=1.9u l=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1840 0 0 {name=lg34 lab=ib}
N 320 1840 320 1870 {lab=vss}
N 320 1870 320 1940 {lab=vss}
T {MB1K: wake: four copies of MB1 (1.9u/1u),
4x more current into pg while hold is high} 390 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1460 0 0 {name=MSW22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 1460 920 1430 {lab=vdd}
N 920 1430 920 1400 {lab=vdd}
C {lab_pin.sym} 880 1460 0 0 {name=lg35 lab=hold}
N 920 1490 920 1520 {lab=kzg}
N 920 1520 1180 1520 {lab=kzg}
N 920 1520 920 1570 {lab=kzg}
C {lab_wire.sym} 1050 1520 0 0 {name=lw17 lab=kzg}
T {MSW22: kick diode's gate
kzg to vdd (off) whenever
hold is low, in power-down too} 700 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1520 0 0 {name=MPZRK w=12u l=4.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1220 1520 1220 1490 {lab=vdd}
N 1220 1490 1220 1400 {lab=vdd}
N 1220 1550 1220 1570 {lab=kzr}
N 1220 1570 1220 1590 {lab=kzr}
N 1220 1570 1720 1570 {lab=kzr}
C {lab_wire.sym} 1360 1570 0 0 {name=lw18 lab=kzr}
T {MPZRK: wake: four copies of MPZR, gate and drain joined
to pz while hold is high (gate by MSK10, current by MSK5):
the z source's gate line (2.4 pF) at its level 5x faster;
its gate is off pz otherwise (on pz it moved Q at mid
code from 1.75 to 1.84)} 1290 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1520 0 0 {name=MSW23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 1520 1720 1490 {lab=vdd}
N 1720 1490 1720 1400 {lab=vdd}
C {lab_pin.sym} 1680 1520 0 0 {name=lg36 lab=hold}
N 1720 1550 1720 1570 {lab=kzr}
T {MSW23: kick diode's drain
kzr to vdd whenever
hold is low} 1790 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1620 0 0 {name=MSK5 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1620 0 0 {name=lg37 lab=holdb}
C {lab_pin.sym} 1220 1620 2 0 {name=lb11 lab=vdd}
T {MSK5: ... switched in by holdb
(PMOS: kzr sits near 0.7 V)} 1290 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MSK10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1600 0 0 {name=lg38 lab=hold}
C {lab_pin.sym} 920 1600 2 0 {name=lb12 lab=vss}
N 920 1630 920 1680 {lab=pz}
N 920 1680 1220 1680 {lab=pz}
C {lab_wire.sym} 1070 1680 0 0 {name=lw19 lab=pz}
T {MSK10: joins MPZRK's gate to pz while
hold is high; an NMOS, since a PMOS pass
stalls near |VTP| above pz (pz fell to
0.25 V at ss_cold)} 580 1700 0 0 0.15 0.15 {}
N 1220 1650 1220 1680 {lab=pz}
N 1220 1680 1220 1710 {lab=pz}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1740 0 0 {name=MSK4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1740 0 0 {name=lg39 lab=hold}
C {lab_pin.sym} 1220 1740 2 0 {name=lb13 lab=vss}
N 1220 1770 1220 1810 {lab=kz}
C {lab_wire.sym} 1220 1790 0 0 {name=lw20 lab=kz}
T {MSK4: ... switched in by hold} 1290 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1840 0 0 {name=MB2K w=1.9u l=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1840 0 0 {name=lg40 lab=ib}
N 1220 1840 1220 1870 {lab=vss}
N 1220 1870 1220 1940 {lab=vss}
T {MB2K: wake: four copies of MB2, 4x more
current into pz while hold is high} 1290 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1520 0 0 {name=MSK3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 1490 2020 1400 {lab=vdd}
C {lab_pin.sym} 1980 1520 0 0 {name=lg41 lab=kick}
C {lab_pin.sym} 2020 1520 2 0 {name=lb14 lab=vss}
N 2020 1550 2020 1580 {lab=dg}
C {lab_pin.sym} 2020 1580 2 0 {name=ld22 lab=dg}
T {MSK3: kick: source follower
that pre-charges the diode gate} 2090 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1520 0 0 {name=MPW w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 1520 2520 1490 {lab=vdd}
N 2520 1490 2520 1400 {lab=vdd}
C {lab_pin.sym} 2480 1520 0 0 {name=lg42 lab=enb}
N 2520 1550 2520 1610 {lab=wt}
N 2520 1610 2520 1640 {lab=wt}
N 2520 1610 2820 1610 {lab=wt}
N 2820 1610 2820 1640 {lab=wt}
N 2820 1610 3100 1610 {lab=wt}
N 3100 1610 3100 1640 {lab=wt}
N 3100 1610 3540 1610 {lab=wt}
C {lab_wire.sym} 2650 1610 0 0 {name=lw21 lab=wt}
T {MPW: wake timer: about 4 uA from the enable alone
(gate on enb: with its gate on pg, the loop pg - wt -
hold - pg boost left the operating point unsolved);
ends hold about 45 ns after the kick at tt} 2590 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1670 0 0 {name=MNW1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1670 0 0 {name=lg43 lab=kick}
N 2520 1670 2520 1700 {lab=vss}
N 2520 1700 2520 1940 {lab=vss}
T {MNW1: wake timer held
at zero during the kick} 2590 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1670 0 0 {name=MNW2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1670 0 0 {name=lg44 lab=enb}
N 2820 1670 2820 1700 {lab=vss}
N 2820 1700 2820 1940 {lab=vss}
T {MNW2: ... and in power-down
(a glitch on en restarts it)} 2890 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3100 1670 0 0 {name=CW model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
N 3100 1700 3100 1940 {lab=vss}
T {CW: wake timer: 0.34 pF, wt crosses
the NOR's threshold about 50 ns
after the kick at tt} 3170 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1480 0 0 {name=MPN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3620 1480 3620 1450 {lab=vdd}
N 3620 1450 3620 1400 {lab=vdd}
C {lab_pin.sym} 3580 1480 0 0 {name=lg45 lab=enb}
N 3620 1510 3620 1550 {lab=hm}
C {lab_wire.sym} 3620 1530 0 0 {name=lw22 lab=hm}
T {MPN1: NOR: hn = not (wt or enb), buffered twice
into holdb and hold (a slow hold edge let lgm's
zref kick sink outlast its source and pulled
zref down 0.2 V)} 3690 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1580 0 0 {name=MPN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1580 2 0 {name=lb15 lab=vdd}
T {MPN2: NOR, series PMOS} 3690 1560 0 0 0.15 0.15 {}
N 3540 1580 3580 1580 {lab=wt}
N 3540 1580 3540 1610 {lab=wt}
N 3540 1610 3540 1720 {lab=wt}
N 3540 1720 3580 1720 {lab=wt}
N 3620 1610 3620 1640 {lab=hn}
N 3620 1640 3620 1690 {lab=hn}
N 3620 1640 3920 1640 {lab=hn}
N 3920 1640 3920 1690 {lab=hn}
N 3920 1640 4340 1640 {lab=hn}
C {lab_wire.sym} 3750 1640 0 0 {name=lw23 lab=hn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1720 0 0 {name=MNN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 1720 3620 1750 {lab=vss}
N 3620 1750 3620 1940 {lab=vss}
T {MNN1: NOR} 3690 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1720 0 0 {name=MNN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 1720 0 0 {name=lg46 lab=enb}
N 3920 1720 3920 1750 {lab=vss}
N 3920 1750 3920 1940 {lab=vss}
T {MNN2: NOR: hold
low in power-down} 3990 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1540 0 0 {name=MPI w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4420 1540 4420 1510 {lab=vdd}
N 4420 1510 4420 1400 {lab=vdd}
T {MPI: holdb for the
PMOS kick switches} 4490 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1720 0 0 {name=MNI w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 1720 4420 1750 {lab=vss}
N 4420 1750 4420 1940 {lab=vss}
T {MNI: inverter} 4490 1740 0 0 0.15 0.15 {}
N 4340 1540 4380 1540 {lab=hn}
N 4340 1540 4340 1640 {lab=hn}
N 4340 1640 4340 1720 {lab=hn}
N 4340 1720 4380 1720 {lab=hn}
N 4420 1570 4420 1630 {lab=holdb}
N 4420 1630 4420 1690 {lab=holdb}
N 4420 1630 4840 1630 {lab=holdb}
C {lab_wire.sym} 4600 1630 0 0 {name=lw24 lab=holdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1540 0 0 {name=MPO w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 1540 4920 1510 {lab=vdd}
N 4920 1510 4920 1400 {lab=vdd}
T {MPO: hold driver: lgm's kick pin (MSK 20u,
MKP/MKN, MSN1), MSK1, MSK4, MSK10; at 4u/2u
the enabled operating point failed at ss_cold} 4990 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1720 0 0 {name=MNO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 1720 4920 1750 {lab=vss}
N 4920 1750 4920 1940 {lab=vss}
T {MNO: hold driver} 4990 1740 0 0 0.15 0.15 {}
N 4840 1540 4880 1540 {lab=holdb}
N 4840 1540 4840 1630 {lab=holdb}
N 4840 1630 4840 1720 {lab=holdb}
N 4840 1720 4880 1720 {lab=holdb}
N 4920 1570 4920 1630 {lab=hold}
N 4920 1630 4920 1690 {lab=hold}
N 4920 1630 5300 1630 {lab=hold}
C {opin.sym} 5300 1630 0 0 {name=p18 lab=hold}

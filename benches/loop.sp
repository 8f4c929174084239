* loop: phase margin of the two virtual-ground loops of one cds
* Probe: Middlebrook's double injection (the general form that Tian's probe also computes). Each loop is broken
* between fbp_d (common-gate drain with its lead network) and fbp_g (the shunt and mirror gates), likewise n.
* A series voltage source vi and a shunt current source ii sit at the break; one AC run injects voltage
* (Tv = -v(fb_d)/v(fb_g)), the other current (Ti = i into the d side / i into the g side), and
* T = (Tv*Ti - 1)/(Tv + Ti + 2). Both sides of this break are high impedance (a PMOS source and a cascode-less
* common-gate drain against MOS gates and the compensation network), so a single voltage injection, which needs
* the d side much lower in impedance than the g side, would be wrong; the double injection is exact for any
* impedances and for the reverse transmission through the gate capacitances.
* The two injections run at once in separate copies of the same circuit (xa voltage and xb current for p,
* xc and xd for n), so each AC run gives both halves at one operating point.
* p is loaded as the filter's input is: 2 kohm || 1 pF to vret, the drain of a transconductor's x output (a real
* lgm at mid-code bias, x1 on p, x2 on n, x3 on a 0.6 V load) and 15 fF of estimated wire. That lgm's kick pin is
* held high, which closes its z-to-zref switch: its z sits at its own reference and its x outputs carry only
* their offset, as in the filter where the DC loop holds z there. vret is p's enabled rest with no forced
* current (from an operating point first). DC of -30, 0 and +30 uA is forced equally into p and n, one value a
* run. The cds's z is held at 0.7 V.
* Prints pm_p_deg, pm_n_deg (worst over the three currents), pm_deg (worst of all six) and ugf_mhz (the unity
* crossing of the worst case); a loop with no unity crossing is reported in words and gets no number.
.include build/xschem/cds.spice
.include build/xschem/lgm.spice
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vkick kick 0 0
vret ret 0 0.25
.subckt probe_cell ret vdd en enb kick ipd=0 ind=0 vip_ac=0 iip_ac=0 vin_ac=0 iin_ac=0
xdut p n z ib en enb kick vdd 0 fbp_d fbp_g fbn_d fbn_g fby fby fba fba hold cds
iib 0 ib 10u
rs p ret 2k
cs p ret 1p
xg zg p n x3 ibbg ibrg en enb vdd vdd 0 fbog fbog fbvg fbvg lgm
iibbg 0 ibbg 12u
iibrg 0 ibrg 7u
vx3 x3 0 0.6
xwp p 0 cparasitic c=15f
xwn n 0 cparasitic c=15f
ipd 0 p dc {ipd}
ind 0 n dc {ind}
vz z 0 0.7
vip fbp_g fbp_d dc 0 ac {vip_ac}
iip 0 fbp_g dc 0 ac {iip_ac}
vin fbn_g fbn_d dc 0 ac {vin_ac}
iin 0 fbn_g dc 0 ac {iin_ac}
.ends
.param idc=0
xa ret vdd en enb kick probe_cell ipd={idc} ind={idc} vip_ac=1
xb ret vdd en enb kick probe_cell ipd={idc} ind={idc} iip_ac=1
xc ret vdd en enb kick probe_cell ipd={idc} ind={idc} vin_ac=1
xd ret vdd en enb kick probe_cell ipd={idc} ind={idc} iin_ac=1
.control
set pmin_p = 999
set pmin_n = 999
set pmin = 999
set fworst = 0
alterparam idc = 0
reset
op
let vr = v(xa.p)
set vrv = "$&vr"
echo vret_v = $vrv
foreach idcv -30u 0 30u
  alterparam idc = $idcv
  reset
  alter vret dc = $vrv
  ac dec 40 1e5 1e10
  let tvp = -v(xa.fbp_d)/v(xa.fbp_g)
  let tip = i(v.xb.vip)/(1-i(v.xb.vip))
  let tp = (tvp*tip-1)/(tvp+tip+2)
  let tvn = -v(xc.fbn_d)/v(xc.fbn_g)
  let tin = i(v.xd.vin)/(1-i(v.xd.vin))
  let tn = (tvn*tin-1)/(tvn+tin+2)
  let tpdb = db(tp)
  let tndb = db(tn)
  let tpph = 180/pi*cph(tp)
  let tnph = 180/pi*cph(tn)
  let fu_p = 0
  let fu_n = 0
  meas ac fu_p when tpdb=0 fall=1
  meas ac fu_n when tndb=0 fall=1
  if fu_p > 0
    meas ac ph_p find tpph at=fu_p
    let pm_p = 180 + ph_p
    echo loop p at $idcv: ugf $&fu_p Hz, margin $&pm_p deg
    if pm_p < $pmin_p
      set pmin_p = "$&pm_p"
    end
    if pm_p < $pmin
      set pmin = "$&pm_p"
      set fworst = "$&fu_p"
    end
  else
    echo loop p at $idcv: no unity crossing
  end
  if fu_n > 0
    meas ac ph_n find tnph at=fu_n
    let pm_n = 180 + ph_n
    echo loop n at $idcv: ugf $&fu_n Hz, margin $&pm_n deg
    if pm_n < $pmin_n
      set pmin_n = "$&pm_n"
    end
    if pm_n < $pmin
      set pmin = "$&pm_n"
      set fworst = "$&fu_n"
    end
  else
    echo loop n at $idcv: no unity crossing
  end
end
if $pmin_p < 999
  echo pm_p_deg = $pmin_p
end
if $pmin_n < 999
  echo pm_n_deg = $pmin_n
end
if $pmin < 999
  echo pm_deg = $pmin
  let fw = $fworst/1e6
  echo ugf_mhz = $&fw
end
.endc
.end

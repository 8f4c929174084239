lgm_loops: phase margin of the local feedback loops of lgm at codes 0, 8 and 15
* Probe: Middlebrook's double injection, as the `loop` bench does for cds. Each loop is broken at a pin pair that
* cdta.sch joins: fbo_d/fbo_g in the output mirror (fbo_d: the drain of the input cascode MOK and the source of the
* level shift MOC; fbo_g: the gates of MO1-2 and MX1A-3F), fbv_d/fbv_g in the cascode bias (fbv_d: vc, the MVC
* diode, MPVC and the MOK/MXK gates; fbv_g: the gate of the self-cascode foot MVB). A series voltage source and a
* shunt current source sit at each break; one AC run injects voltage (Tv = -v(d)/v(g)), the other current
* (Ti = i into the d side / i into the g side), and T = (Tv*Ti - 1)/(Tv + Ti + 2), exact for any impedances on the
* two sides. The two injections run at once in separate copies (xa, xb for fbo; xc, xd for fbv).
* The loops: fbo_d -> MO gates -> so -> MOK source -> fbo_d (MO pulls so down, MOK's drain follows: negative, two
* nodes, the fbo gate line and so); fbv_d -> MVB gate -> vm -> MVC source -> fbv_d (the self-cascode, negative).
* No other node of lgm closes a loop: MR1A-2B, MC, MNBB, MNBR, MPBP, MPBR, MOCA-B, MOCRA-B and MORA-B are plain diodes (one
* node each, its own gate); zref is MZD's Vgs plus a fixed current from ibr into RZ, no replica that feeds itself; the
* pairs and the x copies drive forward only. No level biases itself: every bias is a diode or a resistor fed from
* ibb or ibr, so there is no start-up state to show (an unpowered ibb or ibr leaves every branch off).
* Bias: ibb = 4, 12, 19 uA (codes 0, 8, 15), ibr = 7 uA; z at zref (from an operating point of each run); x1..x3
* at 0.25 V (a virtual ground, the least headroom). Prints pm_o_deg, pm_v_deg (worst over the codes), pm_deg (worst
* of both) and ugf_mhz of the worst case; a loop with no unity crossing is reported in words and gets no number.
.include build/xschem/lgm.spice
vvdd vdd 0 {vdd}
vens ens 0 {vdd}
ren ens en 1k
venbs enbs 0 0
renb enbs enb 1k
vkick kick 0 0
vx xm 0 0.25
.param ibbv=12u zr=0.65
.subckt probe_cell vdd en enb kick xm vio_ac=0 iio_ac=0 viv_ac=0 iiv_ac=0
xdut z x1 x2 x3 ibb ibr en enb kick vdd 0 fbo_d fbo_g fbv_d fbv_g lgm
iibb 0 ibb {ibbv}
iibr 0 ibr 7u
vz z 0 {zr}
vx1 x1 xm 0
vx2 x2 xm 0
vx3 x3 xm 0
vio fbo_g fbo_d dc 0 ac {vio_ac}
iio 0 fbo_g dc 0 ac {iio_ac}
viv fbv_g fbv_d dc 0 ac {viv_ac}
iiv 0 fbv_g dc 0 ac {iiv_ac}
.ends
xa vdd en enb kick xm probe_cell vio_ac=1
xb vdd en enb kick xm probe_cell iio_ac=1
xc vdd en enb kick xm probe_cell viv_ac=1
xd vdd en enb kick xm probe_cell iiv_ac=1
.control
set pmin_o = 999
set pmin_v = 999
set pmin = 999
set fworst = 0
foreach ib 4u 12u 19u
  alterparam ibbv = $ib
  alterparam zr = 0.65
  reset
  op
  let zrv = v(xa.xdut.zref)
  set zrs = "$&zrv"
  alterparam zr = $zrs
  reset
  ac dec 40 1e4 1e10
  let tvo = -v(xa.fbo_d)/v(xa.fbo_g)
  let tio = i(v.xb.vio)/(1-i(v.xb.vio))
  let to = (tvo*tio-1)/(tvo+tio+2)
  let tvv = -v(xc.fbv_d)/v(xc.fbv_g)
  let tiv = i(v.xd.viv)/(1-i(v.xd.viv))
  let tv = (tvv*tiv-1)/(tvv+tiv+2)
  let todb = db(to)
  let tvdb = db(tv)
  let toph = 180/pi*cph(to)
  let tvph = 180/pi*cph(tv)
  let dc_o_db = todb[0]
  let dc_v_db = tvdb[0]
  echo ibb $ib, zref $zrs V: loop gain at 10 kHz $&dc_o_db dB (fbo), $&dc_v_db dB (fbv)
  let fu_o = 0
  let fu_v = 0
  meas ac fu_o when todb=0 fall=1
  meas ac fu_v when tvdb=0 fall=1
  if fu_o > 0
    meas ac ph_o find toph at=fu_o
    let pm_o = 180 + ph_o
    echo loop fbo at ibb $ib: ugf $&fu_o Hz, margin $&pm_o deg
    if pm_o < $pmin_o
      set pmin_o = "$&pm_o"
    end
    if pm_o < $pmin
      set pmin = "$&pm_o"
      set fworst = "$&fu_o"
    end
  else
    echo loop fbo at ibb $ib: no unity crossing
  end
  if fu_v > 0
    meas ac ph_v find tvph at=fu_v
    let pm_v = 180 + ph_v
    echo loop fbv at ibb $ib: ugf $&fu_v Hz, margin $&pm_v deg
    if pm_v < $pmin_v
      set pmin_v = "$&pm_v"
    end
    if pm_v < $pmin
      set pmin = "$&pm_v"
      set fworst = "$&fu_v"
    end
  else
    echo loop fbv at ibb $ib: no unity crossing
  end
end
if $pmin_o < 999
  echo pm_o_deg = $pmin_o
end
if $pmin_v < 999
  echo pm_v_deg = $pmin_v
end
if $pmin < 999
  echo pm_deg = $pmin
  let fw = $fworst/1e6
  echo ugf_mhz = $&fw
end
.endc
.end

* cds_loops: phase margin of the local loops inside one cds other than the virtual-ground loops (those are `loop`)
*  y loop: the regulated cascode at y: MPRY/MPRV compare y with n, their mirror drives MK's gate, MK's source is y.
*          Broken between fby_d (the amplifier's output: MPRY, MNRO, MSW8) and fby_g (MK's gate).
*  a loop: the a-node follower: a -> MFA -> MA/MZA gates -> ad -> MKA2 -> a.
*          Broken between fba_d (the follower's output: MFA source, MSS, CSA) and fba_g (MA and MZA gates).
* Probe as in `loop`: Middlebrook's double injection at the break, a series voltage source vi and a shunt current
* source ii, each in its own copy of the same circuit (xa voltage and xb current for y, xc and xd for a);
* Tv = -v(d)/v(g), Ti = i into the d side / i into the g side, T = (Tv Ti - 1) / (Tv + Ti + 2).
* Each copy is loaded as `loop` loads it: p on 2 kohm || 1 pF to vret, a real lgm at mid-code bias with x1 on p,
* x2 on n and x3 on 0.6 V, 15 fF of wire on p and n; z held at 0.7 V. vret is p's enabled rest (op first).
* DC into p and n: -30, 0 and +30 uA, equal (as `loop`); and two split cases that set MK's current to its ends
* with a blocker (ip - in = +45 uA: MK at 20 uA; -45 uA: MK at 110 uA).
* The phase margin is taken at every unity crossing of |T| (falling or rising); a loop with none is reported in
* words and gets no number. Prints pm_y_deg, pm_a_deg (worst over the cases) and pm_deg (worst of both).
.include build/xschem/cds.spice
.include build/xschem/lgm.spice
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vkick kick 0 0
vret ret 0 0.25
.subckt probe_cell ret vdd en enb kick ipd=0 ind=0 viy_ac=0 iiy_ac=0 via_ac=0 iia_ac=0
xdut p n z ib en enb kick vdd 0 fbp fbp fbn fbn fby_d fby_g fba_d fba_g hold cds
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
viy fby_g fby_d dc 0 ac {viy_ac}
iiy 0 fby_g dc 0 ac {iiy_ac}
via fba_g fba_d dc 0 ac {via_ac}
iia 0 fba_g dc 0 ac {iia_ac}
.ends
.param ip=0 in=0
xa ret vdd en enb kick probe_cell ipd={ip} ind={in} viy_ac=1
xb ret vdd en enb kick probe_cell ipd={ip} ind={in} iiy_ac=1
xc ret vdd en enb kick probe_cell ipd={ip} ind={in} via_ac=1
xd ret vdd en enb kick probe_cell ipd={ip} ind={in} iia_ac=1
.control
set pmin_y = 999
set pmin_a = 999
alterparam ip = 0
alterparam in = 0
reset
op
let vr = v(xa.p)
set vrv = "$&vr"
echo vret_v = $vrv
foreach k 1 2 3 4 5
  if $k = 1
    set ipv = -30u
    set inv = -30u
  end
  if $k = 2
    set ipv = 0
    set inv = 0
  end
  if $k = 3
    set ipv = 30u
    set inv = 30u
  end
  if $k = 4
    set ipv = 22.5u
    set inv = -22.5u
  end
  if $k = 5
    set ipv = -22.5u
    set inv = 22.5u
  end
  set case = "ip $ipv, in $inv"
  alterparam ip = $ipv
  alterparam in = $inv
  reset
  alter vret dc = $vrv
  ac dec 40 1e4 1e10
  let tvy = -v(xa.fby_d)/v(xa.fby_g)
  let tiy = i(v.xb.viy)/(1-i(v.xb.viy))
  let ty = (tvy*tiy-1)/(tvy+tiy+2)
  let tva = -v(xc.fba_d)/v(xc.fba_g)
  let tia = i(v.xd.via)/(1-i(v.xd.via))
  let ta = (tva*tia-1)/(tva+tia+2)
  let tydb = db(ty)
  let tadb = db(ta)
  let typh = 180/pi*cph(ty)
  let taph = 180/pi*cph(ta)
  let tdc = tydb[0]
  echo loop y, $case: dc gain $&tdc dB
  set ncross = 0
  foreach c 1 2 3 4
    let fu = 0
    meas ac fu when tydb=0 cross=$c
    if fu > 0
      meas ac ph find typh at=fu
      let pm = 180 + ph
      if pm > 180
        let pm = pm - 360
      end
      set ncross = $c
      echo loop y, $case: unity crossing $c at $&fu Hz, margin $&pm deg
      if pm < $pmin_y
        set pmin_y = "$&pm"
      end
    else
      break
    end
  end
  if $ncross = 0
    echo loop y, $case: no unity crossing
  end
  let tdc = tadb[0]
  echo loop a, $case: dc gain $&tdc dB
  set ncross = 0
  foreach c 1 2 3 4
    let fu = 0
    meas ac fu when tadb=0 cross=$c
    if fu > 0
      meas ac ph find taph at=fu
      let pm = 180 + ph
      if pm > 180
        let pm = pm - 360
      end
      set ncross = $c
      echo loop a, $case: unity crossing $c at $&fu Hz, margin $&pm deg
      if pm < $pmin_a
        set pmin_a = "$&pm"
      end
    else
      break
    end
  end
  if $ncross = 0
    echo loop a, $case: no unity crossing
  end
end
if $pmin_y < 999
  echo pm_y_deg = $pmin_y
end
if $pmin_a < 999
  echo pm_a_deg = $pmin_a
end
if $pmin_y < 999
  if $pmin_a < 999
    if $pmin_y < $pmin_a
      echo pm_deg = $pmin_y
    else
      echo pm_deg = $pmin_a
    end
  end
end
.endc
.end

lgm_gm: transconductance of lgm against IBB at every code, large-signal Gm, offset, supply, device regions
* ibb from a bench current source at Iu x (4 + code), ibr = 7 uA (the DAC's ibr line); x1..x3 held at 0.5 V through 0 V ammeters;
* z from a bench source set about zref, read from the block's internal net after an operating point.
* Gm: slope of ix1 against vz over +-2 mV about zref (dc sweep); large-signal, at every code (design review R1:
* z swinging +-150 mV): gm_ls_cN_us = (ix(+150 mV) - ix(-150 mV)) / 0.3 V, and its line error gm_ls_lin_err_pct.
* ix is the current out of x1, i(vx1) (vx1 runs from x1 to the 0.5 V node).
* Regions: from each device's PSP operating point (@n.xdut.xNAME.nsg13_lv_nmos[vgs, vth, vds, vdss, ids];
* PMOS values are magnitudes), read from the schematic netlist; printed once at code 15 with vz = zref.
* Output level: gm_c8_x02_us, gm_c8_x08_us are the code-8 Gm with all x pins at 0.2 V and at 0.8 V (the contract's
* range: a virtual ground to a loaded output). Offset: ix_off_cN_ua is ix at vz = zref with the x pins at 0.25 V
* (a virtual ground, as in the filter), codes 0, 8, 15; ix_off_x06_cN_ua the same with the x pins at 0.6 V (the
* level of the lp and bp loads). Input range: gm_c0_p50_us, gm_c0_m50_us are the code-0
* slopes (+-2 mV) about zref + 50 mV and zref - 50 mV. zref_cN_v: the reference at codes 0, 1, 8 and 15 (its window
* is 0.55 to 0.79 V, design review R11).
.include build/xschem/lgm.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
ibb 0 ibb dc 12u
ibr 0 ibr dc 7u
vens ens 0 {vdd}
ren ens en 1k
venbs enbs 0 0
renb enbs enb 1k
vkick kicks 0 0
rkick kicks kick 1k
vz z 0 0.65
vx1 x1 xm 0
vx2 x2 xm 0
vx3 x3 xm 0
vxm xm 0 0.5
xdut z x1 x2 x3 ibb ibr en enb kick vdd vss fbo fbo fbv fbv lgm
.control
set noaskquit
setplot const
let gmv = vector(16)
let gmls = vector(16)
let code = 0
let zr = 0
let ival = 0
let vddv = 0
let lo = 0
let hi = 0
op
let const.vddv = v(vdd)
while code < 16
  let const.ival = (4 + code) * 1e-6
  alter ibb dc = $&ival
  op
  let const.zr = v(xdut.zref)
  if code = 0 | code = 1 | code = 8 | code = 15
    set cz = "$&code"
    echo zref_c{$cz}_v = $&zr
  end
  let const.lo = zr - 0.002
  let const.hi = zr + 0.002
  dc vz $&lo $&hi 0.002
  let const.gmv[code] = (i(vx1)[2] - i(vx1)[0]) / 0.004
  let gmus = gmv[code] * 1e6
  set cs = "$&code"
  echo gm_c{$cs}_us = $&gmus
  let const.lo = zr - 0.15
  let const.hi = zr + 0.15
  dc vz $&lo $&hi 0.15
  let const.gmls[code] = (i(vx1)[2] - i(vx1)[0]) / 0.3
  let gmlsus = gmls[code] * 1e6
  echo gm_ls_c{$cs}_us = $&gmlsus
  if code = 0
    let const.lo = zr + 0.048
    let const.hi = zr + 0.052
    dc vz $&lo $&hi 0.002
    let gm_c0_p50_us = (i(vx1)[2] - i(vx1)[0]) / 0.004 * 1e6
    print gm_c0_p50_us
    let const.lo = zr - 0.052
    let const.hi = zr - 0.048
    dc vz $&lo $&hi 0.002
    let gm_c0_m50_us = (i(vx1)[2] - i(vx1)[0]) / 0.004 * 1e6
    print gm_c0_m50_us
  end
  if code = 0 | code = 8 | code = 15
    alter vz dc = $&zr
    alter vxm dc = 0.25
    op
    let ixo = i(vx1) * 1e6
    echo ix_off_c{$cs}_ua = $&ixo
    alter vxm dc = 0.6
    op
    let ixo6 = i(vx1) * 1e6
    echo ix_off_x06_c{$cs}_ua = $&ixo6
    alter vxm dc = 0.5
  end
  if code = 8
    let zref_v = zr
    print zref_v
    alter vz dc = $&zr
    op
    let ix_off_ua = i(vx1) * 1e6
    print ix_off_ua
    let const.lo = zr - 0.002
    let const.hi = zr + 0.002
    alter vxm dc = 0.2
    dc vz $&lo $&hi 0.002
    let gm_c8_x02_us = (i(vx1)[2] - i(vx1)[0]) / 0.004 * 1e6
    print gm_c8_x02_us
    alter vxm dc = 0.8
    dc vz $&lo $&hi 0.002
    let gm_c8_x08_us = (i(vx1)[2] - i(vx1)[0]) / 0.004 * 1e6
    print gm_c8_x08_us
    alter vxm dc = 0.5
  end
  if code = 15
    alter vz dc = $&zr
    op
    let idd_c15_ua = -i(vvdd) * 1e6
    print idd_c15_ua
    echo "regions at code 15, vz = zref: vgs, vth, vds, vdsat (the PSP operating-point vdss) in V, id in uA;"
    echo "sat when vds > vdsat; strong when vgs - vth > 0.1 V, moderate above -0.1 V, else weak"
    foreach d mnbb1 mta1 mtb1 mnp1 mnpc mnbr1 mnr mzd ma1a ma2a mr1a mr2a mc mb1a mb2a moca mo1 mx1a mx2a mx3a mok mxk1a mxk2a mxk3a mvc mvb mocra mora mb3a mt3a moc3a mo3a mxda mxdk mrra mcr mdn1 mdn2 mdn3 mdn4 mdn5 mdn6 mdn7 mkn msn1 msk mdt1
      let rg_id = @n.xdut.x{$d}.nsg13_lv_nmos[ids] * 1e6
      let rg_vgs = @n.xdut.x{$d}.nsg13_lv_nmos[vgs]
      let rg_vth = @n.xdut.x{$d}.nsg13_lv_nmos[vth]
      let rg_vds = @n.xdut.x{$d}.nsg13_lv_nmos[vds]
      let rg_vdss = @n.xdut.x{$d}.nsg13_lv_nmos[vdss]
      set rs = triode
      if rg_vds > rg_vdss
        set rs = sat
      end
      set ri = weak
      if rg_vgs - rg_vth > -0.1
        set ri = moderate
      end
      if rg_vgs - rg_vth > 0.1
        set ri = strong
      end
      echo "region $d nmos id $&rg_id vgs $&rg_vgs vth $&rg_vth vds $&rg_vds vdsat $&rg_vdss $rs $ri"
    end
    foreach d mpbp1 mpa1a mpa2a mpb1a mpb2a mpb3a mpf1 mpvc mpx1a mpx2a mpx3a mpxda mpz1 mpbr mpr1 mpr2 mprr mdp1 mdp2 mdp3 mkp msp1 mpk
      let rg_id = @n.xdut.x{$d}.nsg13_lv_pmos[ids] * 1e6
      let rg_vgs = @n.xdut.x{$d}.nsg13_lv_pmos[vgs]
      let rg_vth = @n.xdut.x{$d}.nsg13_lv_pmos[vth]
      let rg_vds = @n.xdut.x{$d}.nsg13_lv_pmos[vds]
      let rg_vdss = @n.xdut.x{$d}.nsg13_lv_pmos[vdss]
      set rs = triode
      if rg_vds > rg_vdss
        set rs = sat
      end
      set ri = weak
      if rg_vgs - rg_vth > -0.1
        set ri = moderate
      end
      if rg_vgs - rg_vth > 0.1
        set ri = strong
      end
      echo "region $d pmos id $&rg_id vsg $&rg_vgs vth $&rg_vth vsd $&rg_vds vdsat $&rg_vdss $rs $ri"
    end
  end
  let code = code + 1
end
* power-down: en low, enb high, the DAC's lines off (ibb, ibr sources at 0)
alter ibb dc = 0
alter ibr dc = 0
alter vens dc = 0
alter venbs dc = $&vddv
op
let idd_pd_ua = -i(vvdd) * 1e6
print idd_pd_ua
* largest departure from the line through codes 0 and 15, in % of the line
setplot const
let err = 0
let k = 0
while k < 16
  let line = gmv[0] + (gmv[15] - gmv[0]) * k / 15
  let e = abs(gmv[k] - line) / line * 100
  if e > err
    let err = e
  end
  let k = k + 1
end
let gm_lin_err_pct = err
print gm_lin_err_pct
let err = 0
let k = 0
while k < 16
  let line = gmls[0] + (gmls[15] - gmls[0]) * k / 15
  let e = abs(gmls[k] - line) / line * 100
  if e > err
    let err = e
  end
  let k = k + 1
end
let gm_ls_lin_err_pct = err
print gm_ls_lin_err_pct
.endc
.end

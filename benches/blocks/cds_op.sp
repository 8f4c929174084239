* cds_op: saturation margin (VDS - VDSsat, PSP's vds and vdss) of the common-gate and cascode devices of cds
* As cds_dc: z held at 0.7 V, ib the DAC's 10 uA, en and enb through 1 kohm. DC of -30, 0 and +30 uA is forced
* equally into p and n (as `loop`): one DC sweep of vctl, whose volts are the uA forced into both pins (gpx, gnx).
* Needs device probes: run with --schematic.
* Devices: MCGP, MCGN (the common gates of p and n), MKA2 (cascode of MA and MCP1), MK (the z cascode); MSP (the
* p shunt, whose copies see the same VDS, so it may leave saturation) is printed for reference.
* Prints vg_v and, for each device, sat0_DEV_mv (at 0 uA) and sat_DEV_mv (the worst of the three currents).
.include build/xschem/cds.spice
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vkick kick 0 0
iib 0 ib 10u
vctl ctl 0 0
gpx 0 p ctl 0 1e-6
gnx 0 n ctl 0 1e-6
vzm z zt 0
vzb zt 0 0.7
xdut p n z ib en enb kick vdd 0 fbp fbp fbn fbn fby fby fba fba hold cds
.control
set dl = ( mcgp mcgn mka2 mk msp )
foreach d $dl
  save @n.xdut.x{$d}.nsg13_lv_nmos[vds] @n.xdut.x{$d}.nsg13_lv_nmos[vdss]
end
save xdut.vg p n
dc vctl -30 30 30
let vgv = v(xdut.vg)[1]
echo "vg_v = $&vgv"
foreach d $dl
  let m = (@n.xdut.x{$d}.nsg13_lv_nmos[vds] - @n.xdut.x{$d}.nsg13_lv_nmos[vdss]) * 1e3
  let m0 = m[0]
  let m1 = m[1]
  let m2 = m[2]
  let mw = vecmin(m)
  echo "$d: vds - vdsat = $&m0 mV at -30 uA, $&m1 mV at 0, $&m2 mV at +30 uA"
  echo "sat0_{$d}_mv = $&m1"
  echo "sat_{$d}_mv = $&mw"
end
.endc
.end

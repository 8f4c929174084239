* cds_start: start-up of the levels that cds sets itself, from a slow supply ramp
* The levels: vg (from the shunt replica MRS through RV1/RV2), p and n (the virtual-ground loops), y (the y
* regulation loop, held at n), fby (MK's gate) and a (the a-node follower loop).
* 1. An enabled operating point at the corner's supply gives each level (p on 2 kohm || 1 pF to vret; vret is then
*    set to p's rest, so no DC flows in the 2 kohm).
* 2. A transient from all nodes at 0 V: vdd, the DAC's 10 uA into ib, vret and z's 0.7 V all ramp from zero in
*    20 us; en follows vdd through 1 kohm, enb stays low, no kick; n has 100 fF of x drain.
* At 30 us each level is compared with the operating point. Prints vg_op_v, vg_start_v (vg at 30 us) and
* start_err_mv, the largest |difference| over the six levels; each level's pair is echoed.
.include build/xschem/cds.spice
.param vretp=0.25
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
ren vdd en 1k
venb enb 0 0
vkick kick 0 0
iib 0 ib dc 10u pwl(0 0 20u 10u)
vret ret 0 dc {vretp} pwl(0 0 20u {vretp})
rs p ret 2k
cs p ret 1p
xcn n 0 cparasitic c=100f
vz z 0 dc 0.7 pwl(0 0 20u 0.7)
xdut p n z ib en enb kick vdd 0 fbp fbp fbn fbn fby fby fba fba hold cds
.control
op
let vr = v(p)
set vrs = "$&vr"
alterparam vretp = $vrs
reset
op
let t = v(xdut.vg)
set ovg = "$&t"
let t = v(p)
set op = "$&t"
let t = v(n)
set on = "$&t"
let t = v(xdut.y)
set oy = "$&t"
let t = v(fby)
set ofby = "$&t"
let t = v(xdut.a)
set oa = "$&t"
echo "vret_v = $vrs"
echo "vg_op_v = $ovg"
tran 20n 30u
meas tran fvg find v(xdut.vg) at=30u
meas tran fp find v(p) at=30u
meas tran fn find v(n) at=30u
meas tran fy find v(xdut.y) at=30u
meas tran ffby find v(fby) at=30u
meas tran fa find v(xdut.a) at=30u
echo "vg: $&fvg V after the ramp, $ovg V at the operating point"
echo "p: $&fp V, $op V; n: $&fn V, $on V; y: $&fy V, $oy V"
echo "fby: $&ffby V, $ofby V; a: $&fa V, $oa V"
let e1 = abs(fvg - $ovg)
let e2 = abs(fp - $op)
let e3 = abs(fn - $on)
let e4 = abs(fy - $oy)
let e5 = abs(ffby - $ofby)
let e6 = abs(fa - $oa)
compose errs values $&e1 $&e2 $&e3 $&e4 $&e5 $&e6
let em = vecmax(errs) * 1e3
echo "vg_start_v = $&fvg"
echo "start_err_mv = $&em"
.endc
.end

* blocker: an out-of-band tone must not move the in-band band-pass gain (mid code)
* 1. An enabled operating point gives the rest of `in`; vret is set to it.
* 2. AC from 1 to 60 MHz: |bp / iin| to blocker_ac.dat; f0 is where d|bp|/df falls through zero.
* 3. Three transients from the enabled operating point, each 16 periods of f0 with a 0.1 ns step: a 5 uA wanted
*    tone at f0 alone; with a 30 uA tone at 2 f0; with a 30 uA tone at 4 f0 (both tones start at zero phase).
*    Each record holds the bp load current and the tone frequency used, so the post can check it against the AC.
* meas.blocker takes the wanted tone's amplitude over the last 8 whole periods of each record and prints
* gain_alone_db, shift_2f0_db, shift_4f0_db and gain_shift_db (the larger magnitude of the two shifts).
.param code=8 fw=10e6 fb=20e6 ab=0
.include build/xschem/cdta.spice
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0 ac 1 sin(0 5u {fw})
iblk vret in dc 0 sin(0 {ab} {fb})
ven ens 0 dc {vdd}
.control
op
let vr = v(in)
echo "vret_v = $&vr"
alterparam vret_v = $&vr
reset
ac dec 400 1meg 60meg
let hbp = mag(v(bp)) / 500
wrdata blocker_ac.dat hbp
let dh = deriv(hbp)
meas ac f0_hz when dh=0 fall=1
let f0v = f0_hz
set f0s = "$&f0v"
let tsv = 16 / f0v
set tss = "$&tsv"
let f2v = 2 * f0v
set f2s = "$&f2v"
let f4v = 4 * f0v
set f4s = "$&f4v"
destroy all
alterparam fw = $f0s
alterparam ab = 0
reset
tran 0.1n $tss 0 0.1n
let ibp = (v(bp) - v(vload)) / 500
let ftone = 0 * time + $f0s
wrdata blocker_alone.dat ibp ftone
destroy all
alterparam fb = $f2s
alterparam ab = 30u
reset
tran 0.1n $tss 0 0.1n
let ibp = (v(bp) - v(vload)) / 500
let ftone = 0 * time + $f0s
wrdata blocker_2f0.dat ibp ftone
destroy all
alterparam fb = $f4s
reset
tran 0.1n $tss 0 0.1n
let ibp = (v(bp) - v(vload)) / 500
let ftone = 0 * time + $f0s
wrdata blocker_4f0.dat ibp ftone
.endc
.end

lgm_hd3: harmonic distortion of ix for a 2 MHz sine on z about zref, code 8
* z from a bench source: zref (read from the block's internal net after an operating point) plus a 2 MHz sine,
* 67 mV peak (the filter's z swing at 10 uA, code 8), then 150 mV peak. x1 into a 0.5 V source through a 0 V
* ammeter. Transient with 1 ns steps at most; the first 1 us (two periods) settles, then four whole periods
* (1 us to 3 us) are analysed by a DFT written as measures: integrals of ix * sin and ix * cos at f, 2f and 3f
* over those periods; each amplitude is (2 / T) * sqrt(S^2 + C^2). hd3_dbc = 20 log10(A3 / A1).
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
vz z 0 dc 0.65
vx1 x1 xm 0
vx2 x2 xm 0
vx3 x3 xm 0
vxm xm 0 0.5
xdut z x1 x2 x3 ibb ibr en enb kick vdd vss fbo fbo fbv fbv lgm
.control
set noaskquit
setplot const
let zr = 0
let amp = 0.067
let run = 0
op
let const.zr = v(xdut.zref)
echo zref_v = $&zr
while run < 2
  if run = 1
    let const.amp = 0.15
  end
  alter @vz[sin] = [ $&zr $&amp 2e6 0 0 0 ]
  tran 1n 3u 0 1n
  let w = 2 * pi * 2e6
  let ix = i(vx1)
  let s1 = ix * sin(w * time)
  let c1 = ix * cos(w * time)
  let s2 = ix * sin(2 * w * time)
  let c2 = ix * cos(2 * w * time)
  let s3 = ix * sin(3 * w * time)
  let c3 = ix * cos(3 * w * time)
  meas tran is1 integ s1 from=1u to=3u
  meas tran ic1 integ c1 from=1u to=3u
  meas tran is2 integ s2 from=1u to=3u
  meas tran ic2 integ c2 from=1u to=3u
  meas tran is3 integ s3 from=1u to=3u
  meas tran ic3 integ c3 from=1u to=3u
  let a1 = sqrt(is1^2 + ic1^2)
  let a2 = sqrt(is2^2 + ic2^2)
  let a3 = sqrt(is3^2 + ic3^2)
  let ix1_peak_ua = a1 * 2 / 2e-6 * 1e6
  if run = 0
    let hd3_dbc = 20 * log10(a3 / a1)
    let hd2_dbc = 20 * log10(a2 / a1)
    print hd3_dbc hd2_dbc ix1_peak_ua
  else
    let hd3_150_dbc = 20 * log10(a3 / a1)
    let hd2_150_dbc = 20 * log10(a2 / a1)
    print hd3_150_dbc hd2_150_dbc
  end
  let const.run = run + 1
end
.endc
.end

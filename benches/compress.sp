* compress: band-pass input level at f0 for 1 dB compression, and the low-pass DC input range, codes 0, 8 and 15
.param code=0 amp=0 ftone=10meg
.include build/xschem/cdta.spice
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0 ac 1 sin(0 {amp} {ftone})
ven ens 0 dc {vdd}
.control
foreach code 0 8 15
  alterparam code = $code
  alterparam amp = 0
  reset
* vret: the rest of `in` from an enabled operating point
  op
  let vr = v(in)
  set vrv = "$&vr"
  alter vret dc = $vrv
* f0: the peak of |bp| on an AC sweep
  ac dec 200 0.2meg 60meg
  let m = mag(v(bp))
  let f = real(frequency)
  let best = 0
  let fpk = 0
  let k = 0
  while k < length(m)
    if m[k] > best
      let best = m[k]
      let fpk = f[k]
    end
    let k = k + 1
  end
  set fpkv = "$&fpk"
  echo "$&fpk" > compress_f0_c{$code}.txt
* DC input range: lp against a swept DC input, written for meas.compress
  dc iin -40u 40u 0.5u
  let ilp = (v(lp) - v(vload)) / 500
  set fname = compress_dc_c{$code}.dat
  wrdata $fname ilp
* tone at f0, 1 to 32 uA: 2 us from the enabled operating point; the last periods give the amplitude
  foreach a 1 2 4 8 16 32
    alterparam code = $code
    alterparam amp = {$a}u
    alterparam ftone = $fpkv
    reset
    alter vret dc = $vrv
    let tmax = 0.01/$fpkv
    tran $&tmax 2u 0 $&tmax
    let ibp = (v(bp) - v(vload)) / 500
    set fname = compress_c{$code}_a{$a}.dat
    wrdata $fname ibp
    destroy all
  end
  destroy all
end
.endc
.end

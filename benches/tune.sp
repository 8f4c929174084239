* tune: band-pass centre at each of the 16 codes, AC, at the corner's supply and temperature
* For each code (alterparam, reset): an enabled operating point sets vret to the rest of `in`; then AC from 0.2 to
* 60 MHz, 200 points a decade; |bp / iin| is written to tune_cN.dat. meas.tune finds each centre (the peak of
* |bp|) and the largest departure from the line through codes 0 and 15.
.param code=0
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0 ac 1
ven ens 0 dc {vdd}
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let vr = v(in)
  alter vret dc = $&vr
  op
  let vr = v(in)
  echo "vret_c{$code}_v = $&vr"
  ac dec 200 0.2meg 60meg
  let hbp = v(bp) / 500
  set fname = tune_c{$code}.dat
  wrdata $fname mag(hbp)
  destroy all
end
.endc
.end

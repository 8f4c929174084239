* noise: input-referred current noise at mid code, .noise with the input current source as reference.
* The source's 2 kohm and the output loads are noiseless (noisy=0): the figure is the filter's own.
* inoise (A/sqrt(Hz)) and |bp / iin| on the same 1 to 40 MHz grid go to noise.dat; meas.noise integrates
* inoise^2 over the band-pass centre +- 1 MHz. The default sparse solver is kept (KLU breaks .noise).
.param code=8
.include spice/mekora.spice
.include benches/fixture.inc
iin vret in dc 0 ac 1
ven ens 0 dc {vdd}
.control
op
let vr = v(in)
alter vret dc = $&vr
noise v(bp, vload) iin lin 3901 1meg 40meg
ac lin 3901 1meg 40meg
let hbp = mag(v(bp) / 500)
let inz = noise1.inoise_spectrum
wrdata noise.dat hbp inz
.endc
.end

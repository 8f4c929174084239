* cds_ac: small-signal figures of the current-differencing stage (cds)
* Three copies of the block at one operating point, one AC source each:
*  xp: p driven as the filter input drives it: an AC current source in parallel with 2 kohm || 1 pF, returned
*      to vret, plus 100 fF of estimated x-output drain (cap_cpara); ip is the current into the pin (vapm).
*  xn: n driven by an AC current source (an x output, high impedance) with 100 fF of x drain.
*  xz: an AC voltage on z for Rz and Cz.
* z of each copy is held at 0.7 V through a 0 V ammeter: iz = i(vz.), out of z.
* vret is set to p's enabled rest from an operating point first, so no DC flows in the 2 kohm.
* phase_p_deg, phase_n_deg: excess phase LAG in degrees of iz/ip and -iz/in at 12 MHz (positive = iz lags).
* phase_src_p_deg: the same lag against the source current, i.e. with the 2 kohm || 1 pF divider included.
.include build/xschem/cds.spice
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vkick kick 0 0
vret ret 0 0.25
xp pp np zp ibp en enb kick vdd 0 fpd fpd fnd fnd fpy fpy fpa fpa hp cds
iibp 0 ibp 10u
isp ret pinp dc 0 ac 1
rsp pinp ret 2k
csp pinp ret 1p
vapm pinp pp 0
xcpp pp 0 cparasitic c=100f
xcpn np 0 cparasitic c=100f
vzp zp zpt 0
vzpb zpt 0 0.7
xn pn nn zn ibn en enb kick vdd 0 gpd gpd gnn gnn gny gny gna gna hn cds
iibn 0 ibn 10u
isn 0 nin dc 0 ac 1
vanm nin nn 0
xcnn nn 0 cparasitic c=100f
rsn pn ret 2k
csn pn ret 1p
xcnp pn 0 cparasitic c=100f
vzn zn znt 0
vznb znt 0 0.7
xz pz nz zz ibz en enb kick vdd 0 hpd hpd hnd hnd hny hny hna hna hz cds
iibz 0 ibz 10u
rsz pz ret 2k
csz pz ret 1p
xczp pz 0 cparasitic c=100f
xczn nz 0 cparasitic c=100f
vzz zz zzt 0
vzzb zzt 0 0.7 ac 1
.control
op
let vr = v(pp)
set vrv = "$&vr"
alter vret dc = $vrv
echo vret_v = $vrv
ac dec 20 1e3 1e9
let hp = i(vzp)/i(vapm)
let hn = -i(vzn)/i(vanm)
let hs = i(vzp)
let hph = 180/pi*cph(hp)
let hnh = 180/pi*cph(hn)
let hsh = 180/pi*cph(hs)
let gpdb = db(hp)
let zin = mag(v(pp)/i(vapm))
let yz = -i(vzz)
let rzv = 1/real(yz)
let czv = imag(yz)/(2*pi*frequency)
meas ac ph_p find hph at=12e6
meas ac ph_n find hnh at=12e6
meas ac ph_s find hsh at=12e6
meas ac gain_p_db find gpdb at=12e6
meas ac zin_p_ohm find zin at=12e6
meas ac rz_ohm find rzv at=1e4
meas ac cz_f find czv at=12e6
let phase_p_deg = -ph_p
let phase_n_deg = -ph_n
let phase_src_p_deg = -ph_s
let rz_kohm = rz_ohm/1e3
let cz_ff = cz_f*1e15
print phase_p_deg phase_n_deg phase_src_p_deg rz_kohm cz_ff
.endc
.end

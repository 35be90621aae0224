drain impedance, array off, tt
.include runs/header_tt.sp
.include build/netlist/slices.spice
.include build/netlist/bias.spice
.include spice/match.spice

vdd vdd 0 {vdd}
vpa vddpa 0 {vddpa}
xbias vdd vcas 0 bias
xarr vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 vcas drain vdd 0 slices m=15
xmatch drain vddpa rfout 0 match
rload rfout 0 50
iac 0 drain dc 0 ac 1
* reference: the match alone
iac2 0 d2 dc 0 ac 1
xm2 d2 vddpa rf2 0 match
rl2 rf2 0 50
.control
set num_threads=1
ac lin 41 1.6e9 3.2e9
let z = v(drain)
let z2 = v(d2)
let cd = imag(1/z - 1/z2)/(2*pi*frequency)
let zr = real(z)
let zi = imag(z)
let zmr = real(z2)
let zmi = imag(z2)
let zm = mag(z)
let gm2 = real(1/z2)
let bm2 = imag(1/z2)/(2*pi*frequency)
meas ac cdrain find cd at=2.4e9
meas ac zr24 find zr at=2.4e9
meas ac zi24 find zi at=2.4e9
meas ac zmr24 find zmr at=2.4e9
meas ac zmi24 find zmi at=2.4e9
meas ac rp_match find gm2 at=2.4e9
meas ac b_match find bm2 at=2.4e9
meas ac zmax max zm
meas ac fpk when zm=zmax
.endc
.end

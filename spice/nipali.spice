* nipali top level and its shared front end

* quadgen, bias and the spines that run past all fifteen units
* Benches that group units by code instantiate front with their own unit copies.
.subckt front lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vcas drain vdd vss

xquadgen lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vdd vss quadgen
xbias vdd vcas vss bias

* estimated wire loads, spines about 600 um long at 0.17 fF/um
cwire_cki cki vss 100f
cwire_ckq ckq vss 100f
cwire_cka_i cka_i vss 100f
cwire_cka_q cka_q vss 100f
cwire_ckl_i ckl_i vss 100f
cwire_ckl_q ckl_q vss 100f
cwire_drain drain vss 150f

.ends front

.subckt nipali lo_i lo_q sclk fsel sign_i sign_q
+ therm_i[14] therm_i[13] therm_i[12] therm_i[11] therm_i[10] therm_i[9] therm_i[8] therm_i[7]
+ therm_i[6] therm_i[5] therm_i[4] therm_i[3] therm_i[2] therm_i[1] therm_i[0]
+ therm_q[14] therm_q[13] therm_q[12] therm_q[11] therm_q[10] therm_q[9] therm_q[8] therm_q[7]
+ therm_q[6] therm_q[5] therm_q[4] therm_q[3] therm_q[2] therm_q[1] therm_q[0]
+ rfout vdd vddpa vss

xfront lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vcas drain vdd vss front
xmatch drain vddpa rfout vss match

xunit0 therm_i[0] therm_q[0] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit1 therm_i[1] therm_q[1] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit2 therm_i[2] therm_q[2] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit3 therm_i[3] therm_q[3] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit4 therm_i[4] therm_q[4] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit5 therm_i[5] therm_q[5] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit6 therm_i[6] therm_q[6] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit7 therm_i[7] therm_q[7] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit8 therm_i[8] therm_q[8] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit9 therm_i[9] therm_q[9] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit10 therm_i[10] therm_q[10] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit11 therm_i[11] therm_q[11] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit12 therm_i[12] therm_q[12] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit13 therm_i[13] therm_q[13] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit
xunit14 therm_i[14] therm_q[14] ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss unit

.ends nipali

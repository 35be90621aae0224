* nipali output match: lumped transformer and output tuning

* The kit has no inductor model, so each winding is a plain SPICE inductor with a
* series resistor for Q = 10 at 2.4 GHz, and a K element couples the two.
.subckt match drain vddpa rfout vss
.param lpri_h=0.9n lsec_h=1.35n kxf_c=0.75 qwind=10 f0=2.4e9

* The primary resonates the array's drain capacitance above the carrier, because the
* large-signal capacitance exceeds the small-signal 3.5 pF and a drain voltage in phase
* with the switch current needs the tank inductive at 2.4 GHz.
lpri vddpa pri {lpri_h}
rpri pri drain {2*3.14159265*f0*lpri_h/qwind}

* secondary into the 50 ohm load, about 40 ohm at the drain
lsec vss sec {lsec_h}
rsec sec rfout {2*3.14159265*f0*lsec_h/qwind}
kxf lpri lsec {kxf_c}

* output shunt, 0.95 pF
xcout rfout vss cap_cmim w=25.2u l=25.2u m=1

.ends match

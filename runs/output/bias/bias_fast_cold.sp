bias divider at fast_cold
.include runs/header_fast_cold.sp
.include build/netlist/bias.spice
vdd vdd 0 {vdd}
xbias vdd vcas 0 bias
.control
set num_threads=1
op
let ratio = v(vcas)/v(vdd)
let idc = -i(vdd)*1e6
echo "fast_cold: vcas = $&v(vcas) ratio = $&ratio idc_ua = $&idc"
.endc
.end

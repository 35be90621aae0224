bias divider at slow_hot
.include runs/header_slow_hot.sp
.include build/netlist/bias.spice
vdd vdd 0 {vdd}
xbias vdd vcas 0 bias
.control
set num_threads=1
op
let ratio = v(vcas)/v(vdd)
let idc = -i(vdd)*1e6
echo "slow_hot: vcas = $&v(vcas) ratio = $&ratio idc_ua = $&idc"
.endc
.end

bias divider
.include build/netlist/bias.spice
vdd vdd 0 {vdd}
xbias vdd vcas 0 bias
.control
set num_threads=1
op
let ratio = v(vcas)/v(vdd)
let idc = -i(vdd)*1e6
echo "vcas = $&v(vcas)"
echo "ratio = $&ratio"
echo "idc_ua = $&idc"
.endc
.end

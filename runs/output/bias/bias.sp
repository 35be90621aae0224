bias divider
* vcas and the supply current at -20, 27 and 85 C (cold, room, hot) and at
* 1.08, 1.2 and 1.32 V of core supply, at the corner's process:
* tclsh runs/run.tcl runs/output/bias/bias.sp CORNER
.include build/netlist/bias.spice
vdd vdd 0 {vdd}
xbias vdd vcas 0 bias
.control
set num_threads=1
set names = ( cold room hot )
let index = 0
foreach celsius -20 27 85
  option temp = $celsius
  let index = index + 1
  set name = $names[$&index]
  foreach supply 1.08 1.2 1.32
    alter vdd dc=$supply
    op
    let idc_ua = -i(vdd)*1e6
    echo "vcas_{$name}_$supply = $&v(vcas)"
    echo "idc_ua_{$name}_$supply = $&idc_ua"
  end
end
.endc
.end

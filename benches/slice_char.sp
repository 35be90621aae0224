slice_char: on-conductance, current limit and drain capacitance of every slice of fifteen rows
* Models, temperature, the mismatch draw and the cells come from signoff through the
* command that runs this deck. Each row is its own instance, so each slice has its own draw.

* supplies and the row inputs: slice k alone on its I tap, in a held I window
vdd vdd 0 {vdd}
vdrain drain_source 0 {vddpa} ac 1
vdi0 di0 0 0
vdi1 di1 0 0
vdi2 di2 0 0
vdi3 di3 0 0
vdi4 di4 0 0
vdi5 di5 0 0
vdi6 di6 0 0
vdi7 di7 0 0
xbias vdd vcas 0 bias

* fifteen rows, each drain through its own ammeter
xrow0 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain0 vdd 0 slices
xrow1 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain1 vdd 0 slices
xrow2 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain2 vdd 0 slices
xrow3 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain3 vdd 0 slices
xrow4 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain4 vdd 0 slices
xrow5 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain5 vdd 0 slices
xrow6 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain6 vdd 0 slices
xrow7 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain7 vdd 0 slices
xrow8 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain8 vdd 0 slices
xrow9 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain9 vdd 0 slices
xrow10 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain10 vdd 0 slices
xrow11 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain11 vdd 0 slices
xrow12 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain12 vdd 0 slices
xrow13 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain13 vdd 0 slices
xrow14 di7 di6 di5 di4 di3 di2 di1 di0 0 0 0 0 0 0 0 0 vdd 0 vcas drain14 vdd 0 slices
vam0 drain_source drain0 0
vam1 drain_source drain1 0
vam2 drain_source drain2 0
vam3 drain_source drain3 0
vam4 drain_source drain4 0
vam5 drain_source drain5 0
vam6 drain_source drain6 0
vam7 drain_source drain7 0
vam8 drain_source drain8 0
vam9 drain_source drain9 0
vam10 drain_source drain10 0
vam11 drain_source drain11 0
vam12 drain_source drain12 0
vam13 drain_source drain13 0
vam14 drain_source drain14 0

* the match's output shunt, for its capacitance at this corner
vcout cout_source 0 0 ac 1
vamcout cout_source cout 0
xcout cout 0 cap_cmim w=25.2u l=25.2u m=1

.control
set num_threads=1
op
let supply_v = v(vdd)
let vddpa_v = v(drain_source)
set supply = $&supply_v
set vddpa = $&vddpa_v
echo "vdd $supply" > slice_char.txt
echo "vddpa $vddpa" >> slice_char.txt

* Each slice alone: the current at 0.1 V on the drain, where the switch turns
* on in a class-E cycle, and at the supply, where the cascode limits it.
* Slice 8r+k is slice k of row r.
foreach k 0 1 2 3 4 5 6 7
  alter vdi$k dc = $supply
  alter vdrain dc = 0.1
  op
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let index = 8*$r + $k
    let current = i(vam$r)
    echo "on $&index 0.1 $&current" >> slice_char.txt
  end
  alter vdrain dc = $vddpa
  op
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let index = 8*$r + $k
    let current = i(vam$r)
    echo "limit $&index $vddpa $&current" >> slice_char.txt
  end
  alter vdi$k dc = 0
end

* Drain capacitance of each row with every slice off, across the drain swing,
* then with slice 0 on (state 1), and the shunt capacitor of the match. Below about 0.5 V
* the cascode's channel is on and the switch-cascode node adds to the drain,
* unless the switch holds that node, so the points are dense there.
foreach state 0 1
  if $state = 1
    alter vdi0 dc = $supply
  end
  foreach vd 0 0.1 0.2 0.3 0.4 0.5 0.7 1 1.5 2 3
    alter vdrain dc = $vd
    ac lin 1 2.4e9 2.4e9
    let omega = 2*pi*2.4e9
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let cd = imag(i(vam$r))/omega
      echo "cdrain $state $r $vd $&cd" >> slice_char.txt
    end
    let cs = imag(i(vamcout))/omega
    echo "cout $vd $&cs" >> slice_char.txt
  end
end
.endc

.end

nipali stress, record ends: the maxima of the stress bench up to earlier ends

.include spice/unit.spice
.include spice/nipali.spice
.include spice/match.spice
.include benches/stimulus.spice
* KLU solves this deck faster than the default Sparse 1.3
.options method=gear klu

.param period = {1/2.4e9}
.param sample = {1/300e6}
.param t_sclk = {100p + period*25/360}
* bit n of a stream changes half a sample ahead of sclk edge n
.param t_data = {t_sclk - sample/2}

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
* step limit from the 25 ps edges of the carrier
.tran 1p {t_sclk + 8*sample} 0 5p

xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel_source 0 {vdd}
rfsel fsel_source fsel 50

* samples 0 to 7: (+15,+15) x3, (0+,0+), (-15,-15) x4, as the input path sequences a reversal
vbits_therm bits_therm 0 pwl(0 {vdd} {t_data+3*sample} {vdd} {t_data+3*sample+30p} 0 {t_data+4*sample} 0 {t_data+4*sample+30p} {vdd})
vbits_sign bits_sign 0 pwl(0 0 {t_data+4*sample} 0 {t_data+4*sample+30p} {vdd})
rbits_therm bits_therm d_therm 50
rbits_sign bits_sign d_sign 50
xlaunch_i d_therm sclk therm_i vdd 0 launch
xlaunch_q d_therm sclk therm_q vdd 0 launch
xlaunch_sign_i d_sign sclk sign_i vdd 0 launch
xlaunch_sign_q d_sign sclk sign_q vdd 0 launch

xfront lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vcas drain vdd 0 front
xunits therm_i therm_q ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=15
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.control
set num_threads=1
save v(drain) v(xunits.xslices.xpa0.mid) v(xunits.xslices.xpa1.mid) v(xunits.xslices.xpa2.mid) v(xunits.xslices.xpa3.mid) v(xunits.xslices.xpa4.mid) v(xunits.xslices.xpa5.mid) v(xunits.xslices.xpa6.mid) v(xunits.xslices.xpa7.mid)
run

* from 16 carrier cycles after the first sclk edge to the end
let t_from = 100p + 16/2.4e9

* worst over the eight slices
let vds_hv_max = 0
let vds_lv_max = 0
foreach k 0 1 2 3 4 5 6 7
  let vds_hv$k = v(drain) - v(xunits.xslices.xpa{$k}.mid)
  meas tran hv$k max vds_hv$k from=$&t_from
  meas tran lv$k max v(xunits.xslices.xpa{$k}.mid) from=$&t_from
  if hv$k > vds_hv_max
    let vds_hv_max = hv$k
  end
  if lv$k > vds_lv_max
    let vds_lv_max = lv$k
  end
end
print vds_hv_max vds_lv_max

* the same maxima up to the ends of samples 5, 6 and 7, and the time of each
let t_s = 100p + 25/360/2.4e9
foreach stop 5 6 7
  let t_end = t_s + $stop/300e6
  let hv_end = 0
  let lv_end = 0
  foreach k 0 1 2 3 4 5 6 7
    meas tran hvx max vds_hv$k from=$&t_from to=$&t_end
    meas tran lvx max v(xunits.xslices.xpa{$k}.mid) from=$&t_from to=$&t_end
    if hvx > hv_end
      let hv_end = hvx
    end
    if lvx > lv_end
      let lv_end = lvx
    end
  end
  echo "end_sample $stop hv $&hv_end lv $&lv_end"
end
foreach k 0 1 2 3 4 5 6 7
  meas tran hvat max vds_hv$k from=$&t_from
  meas tran hvwhen when vds_hv$k=$&hvat cross=1 from=$&t_from
  meas tran lvat max v(xunits.xslices.xpa{$k}.mid) from=$&t_from
end
.endc
.end

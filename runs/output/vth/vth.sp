sg13_hv_nmos threshold and slice-alone current
.param wc=60u lc=0.5u ngc=12 ws=5u
.param ratio=0.985

* threshold: cascode geometry, drain at vddpa, source stepped
vd d 0 {vddpa}
vg g 0 1.0
vs s 0 0.2
xm d g s 0 sg13_hv_nmos w={wc} l={lc} ng={ngc}

* slice alone: gate at vdd, vcas at ratio x vdd, drain at vddpa
vd2 d2 0 {vddpa}
vg2 g2 0 {vdd}
vc2 c2 0 {ratio*vdd}
xc d2 c2 m2 0 sg13_hv_nmos w={wc} l={lc} ng={ngc}
xs m2 g2 0 0 sg13_lv_nmos w={ws} l=0.3u ng=2

.control
set num_threads=1
foreach vsv 0 0.1 0.2 0.3
  alter vs dc = $vsv
  op
  let vth = @n.xm.nsg13_hv_nmos[vth]
  echo "vth_vsb_$vsv = $&vth"
  dc vg 0.3 1.3 0.002
  let id = -i(vd)
  meas dc vgcc when id=1.2e-5
  let vtcc = vgcc - $vsv
  echo "vth_cc_vsb_$vsv = $&vtcc"
end
foreach r 0.97 0.985 0.99
  alterparam ratio=$r
  reset
  op
  let id = -i(vd2)
  let ium = id/60
  let gmrs = @n.xc.nsg13_hv_nmos[gm]*v(m2)/id
  let vmid = v(m2)
  let cgg = @n.xc.nsg13_hv_nmos[cgg]
  echo "ratio_$r: id = $&id ua_per_um = $&ium vmid = $&vmid gm_rs = $&gmrs cgg = $&cgg"
end
.endc
.end

slice-alone current sensitivities at slow_cold
.include runs/header_slow_cold.sp
.param dvc=0 dvg=0 dlc=0 dls=0
vd d 0 {vddpa}
vg g 0 {vdd+dvg}
vc c 0 {0.989*vdd+dvc}
xc d c m 0 sg13_hv_nmos w=60u l={0.5u+dlc} ng=12
xs m g 0 0 sg13_lv_nmos w=5u l={0.3u+dls} ng=2
.control
set num_threads=1
op
print -i(vd)
alterparam dvc=1.28m
reset
op
print -i(vd)
alterparam dvc=0
alterparam dvg=-3.2m
reset
op
print -i(vd)
alterparam dvg=0
alterparam dlc=3n
reset
op
print -i(vd)
alterparam dlc=0
alterparam dls=2n
reset
op
print -i(vd)
.endc
.end

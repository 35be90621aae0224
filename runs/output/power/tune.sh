#!/bin/sh
# Run tune.sp at one corner with parameter overrides: tune.sh CORNER NAME [param=value ...]
corner=$1; name=$2; shift 2
out=runs/output/power
sed "s/header_CORNER/header_$corner/" $out/tune.sp > $out/$name.sp
for assignment in "$@"; do
    sed -i "/^.options method/i .param $assignment" $out/$name.sp
done
start=$(date +%s)
PDK=ihp-sg13g2 SPICE_USERINIT_DIR=/opt/pdk/ihp-sg13g2/libs.tech/ngspice ngspice -b $out/$name.sp 2>&1 | grep -E "^[a-z_]+ += " | grep -v "from=\|at=\|targ=" > $out/$name.txt
echo "wall_s = $(( $(date +%s) - start ))" >> $out/$name.txt

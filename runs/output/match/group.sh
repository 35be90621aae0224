#!/bin/sh
# Mismatch on one device group of the slices: group.sh GROUP SEED [CORNER]
# GROUP is cascode, switch, modulator, all or none. The kit's MOS subcircuits draw
# mismatch only where mm_ok is 1, so the other groups get mm_ok=0. NETLIST may name
# another slices netlist, and VARIANT a prefix for its folder.
group=$1; seed=$2; corner=${3:-slow_hot}
out=runs/output/match
work=build/match/${VARIANT:+${VARIANT}_}${group}_${corner}_$seed
mkdir -p $work
case $group in
    cascode)   cascode=1; switch=0; modulator=0 ;;
    switch)    cascode=0; switch=1; modulator=0 ;;
    modulator) cascode=0; switch=0; modulator=1 ;;
    all)       cascode=1; switch=1; modulator=1 ;;
    none)      cascode=0; switch=0; modulator=0 ;;
    *) echo "unknown group $group" >&2; exit 1 ;;
esac
sed -E -e "/^XM1 drain vcas mid/ s/\$/ mm_ok=$cascode/" \
       -e "/^XM2 mid g vss/ s/\$/ mm_ok=$switch/" \
       -e "/^XM[0-9]+ (a|a_mid|b|b_mid|g|g_mid) / s/\$/ mm_ok=$modulator/" \
       ${NETLIST:-build/netlist/slices.spice} > $work/slices.spice
{
    echo "slices with mismatch on the $group group, seed $seed"
    echo ".include $PWD/$out/header_${corner}_mm.sp"
    echo ".option seed=$seed"
    echo ".include $PWD/$work/slices.spice"
    echo ".include $PWD/build/netlist/bias.spice"
    sed -e '1d' -e "s|^.include spice/match.spice|.include $PWD/spice/match.spice|" benches/slices.sp
} > $work/run.sp
cd $work
PDK=ihp-sg13g2 SPICE_USERINIT_DIR=/opt/pdk/ihp-sg13g2/libs.tech/ngspice ngspice -b run.sp > run.log 2>&1
cd - > /dev/null
SIGNOFF_DIR=$work tclsh tcl/post.tcl slices > $work/figures.txt
grep -c "mm_ok=1" $work/slices.spice | sed 's/^/devices_with_mismatch = /' >> $work/figures.txt

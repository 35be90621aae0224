#!/bin/sh
# Modulator variants of the slices netlist, each run with mismatch on the modulator alone at slow_hot, seed 1
mkdir -p build/variants
netlist=build/netlist/slices.spice
sed -E '/^XM(9|10) g (a|b) vdd/ s/w=3u/w=6u/' $netlist > build/variants/p6.spice
sed -E '/^XM(9|10|11|12) /{s/w=3u/w=4u/}' $netlist > build/variants/d4.spice
sed -E '/^XM(9|10|11|12) /{s/w=3u/w=2u/}' $netlist > build/variants/d2.spice
sed -E '/^XM(1|3|5|7) (a|b) ck/ s/w=2u/w=1.5u/' $netlist > build/variants/w15.spice
sed -E '/^XM(9|10|11|12) /{s/w=3u/w=2u/}; /^XM(1|3|5|7) (a|b) ck/ s/w=2u/w=3u/' $netlist > build/variants/d2w3.spice
sed -E '/^XM(9|10|11|12) /{s/w=3u/w=2u/}; /^XM(2|4|6|8) /{s/w=3u/w=4u/}' $netlist > build/variants/d2x4.spice
for variant in p6 d4 d2 w15 d2w3 d2x4; do
    NETLIST=build/variants/$variant.spice VARIANT=$variant runs/output/match/group.sh modulator 1 slow_hot
done

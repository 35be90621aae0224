#!/bin/sh
# Group by group mismatch at one corner, one run at a time: study.sh CORNER SEED...
corner=$1; shift
for group in cascode switch modulator; do
    for seed in "$@"; do
        runs/output/match/group.sh $group $seed $corner
        echo "$group seed $seed: $(grep '^deviation' build/match/${group}_${corner}_$seed/figures.txt | tr '\n' ' ')"
    done
done

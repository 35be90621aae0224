#!/bin/sh
# Group by group mismatch at one corner, seeds 1 to 3, two runs at a time: study.sh [CORNER]
corner=${1:-slow_hot}
for group in cascode switch modulator; do
    for seed in 1 2 3; do
        runs/output/match/group.sh $group $seed $corner &
        [ $seed = 2 ] && wait
    done
    wait
done
for group in cascode switch modulator; do
    for seed in 1 2 3; do
        echo "$group seed $seed: $(grep '^deviation' build/match/${group}_${corner}_$seed/figures.txt | tr '\n' ' ')"
    done
done

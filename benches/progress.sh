#!/usr/bin/env bash
# Once a minute, how far each converter run under a folder has simulated, from the co-simulated logic's lines.
# Usage: progress.sh FOLDER TOTAL_US; runs until it is killed.
set -u
folder=$1 total=$2
start=$(date +%s)
while sleep 60; do
    report=""
    for log in $(grep -rls --include='*.log' '^cosim:' "$folder" 2>/dev/null); do
        run=$(basename "$(dirname "$(dirname "$log")")")
        reached=$(grep '^cosim:' "$log" | tail -n 1 | cut -d' ' -f2)
        report="$report  $run ${reached} of ${total} us"
    done
    echo "  $(( ($(date +%s) - start) / 60 )) min:${report:-  no run has reached 1 us yet}"
done

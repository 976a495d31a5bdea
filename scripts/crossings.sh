#!/usr/bin/env bash
# Lane crossing runs
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/crossings
summary=$out/summary.txt
parallel=2
cores=4
benches="lane_fast vhalf clock"

# name, configuration, corner and conditions of each case
# --at takes one name each, since commas make a sweep, so vdd and vddtx are given apart.
# --at sets vdd, temp or a deck parameter only. The passives' model corners come from a
# [[corner]] alone, so those cases take their corners from scripts/crossings.toml.
cases=(
    "split_tx_high signoff/jelpadlink.toml ss_cold --at vddtx=1.32"
    "split_tx_low signoff/jelpadlink.toml ff_hot --at vddtx=1.08"
    "fast_hot_low signoff/jelpadlink.toml ff_hot --at vdd=1.08 --at vddtx=1.08"
    "slow_cold_passives_bcs scripts/crossings.toml ss_cold_passives_bcs"
    "fast_hot_passives_wcs scripts/crossings.toml ff_hot_passives_wcs"
)

# pick the cases named on the command line, or all
chosen=()
for entry in "${cases[@]}"; do
    name=${entry%% *}
    if [ $# -eq 0 ] || [[ " $* " == *" $name "* ]]; then
        chosen+=("$entry")
    fi
done
if [ ${#chosen[@]} -eq 0 ]; then
    echo "crossings: no case is named $*; the cases are: $(for entry in "${cases[@]}"; do printf '%s ' "${entry%% *}"; done)" >&2
    exit 2
fi
mkdir -p "$out"

run_case() {
    local name=$1 config=$2 corner=$3
    shift 3
    local start=$(date +%s)
    signoff sim "$config" $benches -j "$cores" --corner "$corner" --samples 0 --out "$out/$name" "$@" > "$out/$name.log" 2>&1
    echo $? > "$out/$name.status"
    echo $(( $(date +%s) - start )) > "$out/$name.seconds"
    echo "crossings: $name done in $(cat "$out/$name.seconds") s, exit $(cat "$out/$name.status")"
}

# run the cases, two at a time
for entry in "${chosen[@]}"; do
    read -r name config corner conditions <<< "$entry"
    rm -f "$out/$name.log" "$out/$name.status" "$out/$name.seconds"
    while [ "$(jobs -rp | wc -l)" -ge "$parallel" ]; do
        wait -n
    done
    echo "crossings: starting $name ($benches at $corner ${conditions:-})"
    run_case "$name" "$config" "$corner" ${conditions:-} &
done
wait

# collect each run's figures and row verdicts
failed=0
{
    echo "crossing runs of $benches, $(date -u '+%Y-%m-%d %H:%M UTC'), commit $(git rev-parse --short HEAD)"
    for entry in "${chosen[@]}"; do
        read -r name config corner conditions <<< "$entry"
        status=$(cat "$out/$name.status" 2>/dev/null || echo none)
        echo
        echo "== $name: $corner ${conditions:-}, $config, exit $status, $(cat "$out/$name.seconds" 2>/dev/null || echo '?') s"
        if ! grep -E '^(lane_fast|vhalf|clock) .*: ' "$out/$name.log"; then
            echo "no figures were printed; see $out/$name.log"
        fi
        grep -E '^row ' "$out/$name.log"
        [ "$status" = 0 ] || failed=1
    done
} > "$summary"
cat "$summary"
echo "crossings: summary in $summary"
exit $failed

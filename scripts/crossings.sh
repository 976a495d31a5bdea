#!/usr/bin/env bash
# Lane crossing runs
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/crossings
summary=$out/summary.txt
parallel=2
cores=4

# name, configuration, corner, benches and conditions of each case, split by |
# --at takes one name each, since commas make a sweep, so vdd and vddtx are given apart.
# --at sets vdd, temp or a deck parameter only, and vhalf has no vddtx, so it runs apart
# where the transmitting supply moves. The passives' model corners come from a [[corner]]
# alone, so those cases take their corners from scripts/crossings.toml.
cases=(
    "split_tx_high|signoff/jelpadlink.toml|ss_cold|lane_fast clock|--at vddtx=1.32"
    "split_tx_low|signoff/jelpadlink.toml|ff_hot|lane_fast clock|--at vddtx=1.08"
    "fast_hot_low|signoff/jelpadlink.toml|ff_hot|lane_fast clock|--at vdd=1.08 --at vddtx=1.08"
    "fast_hot_low_vhalf|signoff/jelpadlink.toml|ff_hot|vhalf|--at vdd=1.08"
    "slow_cold_passives_bcs|scripts/crossings.toml|ss_cold_passives_bcs|lane_fast vhalf clock|"
    "fast_hot_passives_wcs|scripts/crossings.toml|ff_hot_passives_wcs|lane_fast vhalf clock|"
)

# pick the cases named on the command line, or all
chosen=()
for entry in "${cases[@]}"; do
    name=${entry%%|*}
    if [ $# -eq 0 ] || [[ " $* " == *" $name "* ]]; then
        chosen+=("$entry")
    fi
done
if [ ${#chosen[@]} -eq 0 ]; then
    echo "crossings: no case is named $*; the cases are: $(for entry in "${cases[@]}"; do printf '%s ' "${entry%%|*}"; done)" >&2
    exit 2
fi
mkdir -p "$out"

run_case() {
    local name=$1 config=$2 corner=$3 benches=$4
    shift 4
    local start=$(date +%s)
    signoff sim "$config" $benches -j "$cores" --corner "$corner" --samples 0 --out "$out/$name" "$@" > "$out/$name.log" 2>&1
    echo $? > "$out/$name.status"
    echo $(( $(date +%s) - start )) > "$out/$name.seconds"
    echo "crossings: $name done in $(cat "$out/$name.seconds") s, exit $(cat "$out/$name.status")"
}

# run the cases, two at a time
for entry in "${chosen[@]}"; do
    IFS='|' read -r name config corner benches conditions <<< "$entry"
    rm -f "$out/$name.log" "$out/$name.status" "$out/$name.seconds"
    while [ "$(jobs -rp | wc -l)" -ge "$parallel" ]; do
        wait -n
    done
    echo "crossings: starting $name ($benches at $corner ${conditions:-})"
    run_case "$name" "$config" "$corner" "$benches" ${conditions:-} &
done
wait

# collect each run's figures and row verdicts
failed=0
{
    echo "crossing runs, $(date -u '+%Y-%m-%d %H:%M UTC'), commit $(git rev-parse --short HEAD)"
    for entry in "${chosen[@]}"; do
        IFS='|' read -r name config corner benches conditions <<< "$entry"
        status=$(cat "$out/$name.status" 2>/dev/null || echo none)
        echo
        echo "== $name: $benches at $corner ${conditions:-}, $config, exit $status, $(cat "$out/$name.seconds" 2>/dev/null || echo '?') s"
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

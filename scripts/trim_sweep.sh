#!/usr/bin/env bash
# Split at the tail of every trim code at the supply and temperature extremes
# Runs the trim_sweep bench (fast mode, a read of 1 and of 0 at each of the
# four codes in one simulation) at 1.62 V and 1.98 V, -40 C and 85 C for each
# process, two at a time, and keeps every run in build/trim_sweep/. The
# summary gives the lesser split of each code. A process's code from trim.toml
# holds where both of its splits are from 100 to 250 mV and both reads' access
# is at most 6 ns.
# With --summary it only judges the runs already in the output folder
# (TRIM_SWEEP_OUT, default build/trim_sweep).

set -u -o pipefail
cd "$(dirname "$0")/.."

config=signoff/sram.toml
output=${TRIM_SWEEP_OUT:-build/trim_sweep}
jobs=${TRIM_SWEEP_JOBS:-2}
summary_only=0
[ "${1:-}" = --summary ] && summary_only=1

# list the runs: process, supply, temperature
runs=()
for process in tt ss ff sf fs; do
    for supply in 1.62 1.98; do
        for temperature in -40 85; do
            runs+=("$process $supply $temperature")
        done
    done
done

# run the sweep at one extreme
one() {
    read -r process supply temperature <<< "$1"
    local name="${process}_${supply}_${temperature}"
    echo "trim_sweep: $name"
    signoff sim "$config" trim_sweep --corner "$process" --at "vdd=$supply" --at "temp=$temperature" \
        --out "$output/$name" > "$output/$name.log" 2>&1
    echo "$? $name" >> "$output/status.txt"
}
export -f one
export config output
if [ "$summary_only" -eq 0 ]; then
    rm -rf "$output"
    mkdir -p "$output"
    {
        echo "# $(date -u +%Y-%m-%dT%H:%M:%SZ) commit $(git rev-parse --short HEAD)," \
             "$(git status --porcelain -- cells benches scripts trim.toml | wc -l) files uncommitted"
    } > "$output/started.txt"
    printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c 'one "$@"' _ {}
fi

# summarise the split of every code and judge the table's code
failed=0
printf '%-4s %-6s %-6s %8s %8s %8s %8s %5s %9s %9s %9s %6s\n' proc vdd temp code0 code1 code2 code3 code \
    split split_max access holds | tee "$output/summary.txt"
for run in "${runs[@]}"; do
    read -r process supply temperature <<< "$run"
    name="${process}_${supply}_${temperature}"
    log=$(find "$output/$name" -name command.log 2>/dev/null | head -n 1)
    figure() { grep -m1 "^$1 = " "$log" 2>/dev/null | awk '{print $3}'; }
    splits=()
    for code in 0 1 2 3; do
        case "$(figure "read_ok_$code")" in
            1) splits+=("$(figure "split_mv_$code")") ;;
            0) splits+=(wrong) ;;
            *) splits+=("") ;;
        esac
    done
    chosen=$(figure trim_code)
    split=""
    split_max=""
    access=""
    if [[ "$chosen" =~ ^[0-3]$ ]]; then
        split=${splits[$chosen]}
        split_max=$(figure "split_max_mv_$chosen")
        access=$(figure "access_ns_$chosen")
    fi
    if [ -z "$chosen" ] || [ -z "${splits[0]}" ] || [ -z "${splits[1]}" ] || [ -z "${splits[2]}" ] \
            || [ -z "${splits[3]}" ]; then
        holds=error
        failed=1
    elif [ "$split" != wrong ] && [ -n "$split" ] && [ -n "$split_max" ] && [ -n "$access" ] \
            && awk -v s="$split" -v m="$split_max" -v a="$access" \
                'BEGIN { exit !(s >= 100 && m <= 250 && a <= 6) }'; then
        holds=yes
    else
        holds=no
        failed=1
    fi
    printf '%-4s %-6s %-6s %8s %8s %8s %8s %5s %9s %9s %9s %6s\n' "$process" "$supply" "$temperature" \
        "${splits[0]:-none}" "${splits[1]:-none}" "${splits[2]:-none}" "${splits[3]:-none}" "${chosen:-none}" \
        "${split:-none}" "${split_max:-none}" "${access:-none}" "$holds" | tee -a "$output/summary.txt"
done
exit "$failed"

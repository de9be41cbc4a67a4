#!/usr/bin/env bash
# Trim codes at the supply and temperature extremes of each process
# Runs read_fast and read_lp with each process corner's code from trim.toml at
# 1.62 V and 1.98 V, -40 C and 85 C, four at a time, and keeps every run's
# figures in build/trim_extremes/. A code holds where split_mv is at least
# 81 mV and access_ns is within its mode's limit; the summary says which do.

set -u -o pipefail
cd "$(dirname "$0")/.."

config=signoff/sram.toml
output=build/trim_extremes
jobs=${TRIM_EXTREMES_JOBS:-4}
rm -rf "$output"
mkdir -p "$output"

# list the runs: bench, process, supply, temperature
runs=()
for bench in read_fast read_lp; do
    for process in tt ss ff sf fs; do
        for supply in 1.62 1.98; do
            for temperature in -40 85; do
                runs+=("$bench $process $supply $temperature")
            done
        done
    done
done

# run one bench at one extreme
one() {
    read -r bench process supply temperature <<< "$1"
    local name="${bench}_${process}_${supply}_${temperature}"
    echo "trim_extremes: $name"
    signoff sim "$config" "$bench" --corner "$process" --at "vdd=$supply" --at "temp=$temperature" \
        --out "$output/$name" > "$output/$name.log" 2>&1
    echo "$? $name" >> "$output/status.txt"
}
export -f one
export config output
printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c 'one "$@"' _ {}

# summarise split and access of every run
failed=0
printf '%-10s %-4s %-6s %-6s %10s %10s %8s\n' bench proc vdd temp split_mv access_ns holds | tee "$output/summary.txt"
for run in "${runs[@]}"; do
    read -r bench process supply temperature <<< "$run"
    name="${bench}_${process}_${supply}_${temperature}"
    log=$(find "$output/$name" -name command.log 2>/dev/null | head -n 1)
    split=$(grep -m1 "^split_mv = " "$log" 2>/dev/null | awk '{print $3}')
    access=$(grep -m1 "^access_ns = " "$log" 2>/dev/null | awk '{print $3}')
    limit=6
    [ "$bench" = read_lp ] && limit=20
    if [ -z "$split" ] || [ -z "$access" ]; then
        holds=error
        failed=1
    elif awk -v s="$split" -v a="$access" -v l="$limit" 'BEGIN { exit !(s >= 81 && a <= l) }'; then
        holds=yes
    else
        holds=no
        failed=1
    fi
    printf '%-10s %-4s %-6s %-6s %10s %10s %8s\n' "$bench" "$process" "$supply" "$temperature" \
        "${split:-none}" "${access:-none}" "$holds" | tee -a "$output/summary.txt"
done
exit "$failed"

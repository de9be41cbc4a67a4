#!/usr/bin/env bash
# Trim codes at the supply and temperature extremes of each process
# Runs read_fast and read_lp with each process corner's code from trim.toml at
# 1.62 V and 1.98 V, -40 C and 85 C, four at a time, and keeps every run's
# figures in build/trim_extremes/. A fast code holds where the split at the
# tail stays from 100 to 250 mV over the four timed reads and access is at most
# 6 ns. A low-power code holds where access is at most 20 ns and the latch
# opens after the amplifier has resolved. The summary says which do.
# With --summary it only judges the runs already in the output folder
# (TRIM_EXTREMES_OUT, default build/trim_extremes).

set -u -o pipefail
cd "$(dirname "$0")/.."

config=signoff/sram.toml
output=${TRIM_EXTREMES_OUT:-build/trim_extremes}
jobs=${TRIM_EXTREMES_JOBS:-4}
summary_only=0
[ "${1:-}" = --summary ] && summary_only=1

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
if [ "$summary_only" -eq 0 ]; then
    rm -rf "$output"
    mkdir -p "$output"
    printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c 'one "$@"' _ {}
fi

# summarise split, latch margin and access of every run
failed=0
printf '%-10s %-4s %-6s %-6s %10s %10s %10s %10s %8s\n' bench proc vdd temp split_mv split_max latch_ns access_ns holds \
    | tee "$output/summary.txt"
for run in "${runs[@]}"; do
    read -r bench process supply temperature <<< "$run"
    name="${bench}_${process}_${supply}_${temperature}"
    log=$(find "$output/$name" -name command.log 2>/dev/null | head -n 1)
    figure() { grep -m1 "^$1 = " "$log" 2>/dev/null | awk '{print $3}'; }
    split=$(figure split_mv)
    split_max=$(figure split_max_mv)
    latch=$(figure latch_margin_ns)
    access=$(figure access_ns)
    if [ -z "$split" ] || [ -z "$split_max" ] || [ -z "$latch" ] || [ -z "$access" ]; then
        holds=error
        failed=1
    elif [ "$bench" = read_fast ] && awk -v s="$split" -v m="$split_max" -v a="$access" -v l="$latch" \
            'BEGIN { exit !(s >= 100 && m <= 250 && a <= 6 && l > 0) }'; then
        holds=yes
    elif [ "$bench" = read_lp ] && awk -v a="$access" -v l="$latch" 'BEGIN { exit !(a <= 20 && l > 0) }'; then
        holds=yes
    else
        holds=no
        failed=1
    fi
    printf '%-10s %-4s %-6s %-6s %10s %10s %10s %10s %8s\n' "$bench" "$process" "$supply" "$temperature" \
        "${split:-none}" "${split_max:-none}" "${latch:-none}" "${access:-none}" "$holds" | tee -a "$output/summary.txt"
done
exit "$failed"

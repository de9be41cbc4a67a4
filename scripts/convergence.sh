#!/usr/bin/env bash
# Integration step halving on read_fast
# Runs read_fast at tt once for each setting (method, reltol, maximum step),
# four at a time, and keeps each run's folder and figures in build/convergence/.

set -u -o pipefail
cd "$(dirname "$0")/.."

output=build/convergence
jobs=${CONVERGENCE_JOBS:-4}
rm -rf "$output"
mkdir -p "$output"

# list the settings: the chosen tolerances with the step halved, tighter
# tolerances, and the simulator's default tolerances with the step halved
settings=()
for step in 200e-12 100e-12 50e-12 25e-12; do
    settings+=("gear 1e-4 1e-14 $step")
done
settings+=("gear 1e-5 1e-14 100e-12")
for step in 100e-12 50e-12 25e-12 12.5e-12; do
    settings+=("gear 1e-3 1e-14 $step")
done
for step in 200e-12 100e-12 50e-12 25e-12; do
    settings+=("gear 1e-4 1e-13 $step")
done

# run read_fast at one setting
one() {
    read -r method reltol chgtol step <<< "$1"
    local name="${method}_${reltol}_${chgtol}_${step}"
    echo "convergence: read_fast at tt, $method, reltol $reltol, chgtol $chgtol, maximum step $step s"
    SRAM_BENCH_METHOD=$method SRAM_BENCH_RELTOL=$reltol SRAM_BENCH_CHGTOL=$chgtol SRAM_BENCH_MAX_STEP=$step \
        signoff sim signoff/sram.toml read_fast --corner tt --out "$output/$name" > "$output/$name.log" 2>&1
}
export -f one
export output
printf '%s\n' "${settings[@]}" | xargs -P "$jobs" -I{} bash -c 'one "$@"' _ {}

# tabulate the figures of every setting
failed=0
printf '%-6s %-7s %-7s %-9s %10s %12s %10s %12s\n' method reltol chgtol step access_ns d0_margin_ns split_mv cpu_seconds \
    | tee "$output/summary.txt"
for setting in "${settings[@]}"; do
    read -r method reltol chgtol step <<< "$setting"
    log=$(find "$output/${method}_${reltol}_${chgtol}_${step}" -name command.log 2>/dev/null | head -n 1)
    figures=()
    for name in access_ns d0_margin_ns split_mv cpu_seconds; do
        value=$(grep -m1 "^$name = " "$log" 2>/dev/null | awk '{print $3}')
        [ -n "$value" ] || { value=none; failed=1; }
        figures+=("$value")
    done
    printf '%-6s %-7s %-7s %-9s %10s %12s %10s %12s\n' "$method" "$reltol" "$chgtol" "$step" "${figures[@]}" \
        | tee -a "$output/summary.txt"
done
exit "$failed"

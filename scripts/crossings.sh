#!/usr/bin/env bash
# Block benches at the supply and temperature crossings

set -u -o pipefail
cd "$(dirname "$0")/.."

config=signoff/sram.toml
output=build/crossings
export OMP_NUM_THREADS=1

# crossing name, process, supply, temperature
crossings=(
    "slow_cold ss 1.62 -40"
    "slow_hot ss 1.62 85"
    "fast_hot_low_supply ff 1.62 85"
    "slow_nmos_fast_pmos_cold fs 1.62 -40"
)

# shortest bench of each block; the timing blocks go last because they change most often
benches=(cell rsnm sa_offset periphery row_decoder delay_line sense_enable)

mkdir -p "$output"
failed=()

# run every bench at every crossing
for bench in "${benches[@]}"; do
    # Keep the cell's 30 mismatch samples, which cost seconds, and run every other bench once.
    samples=0
    if [ "$bench" = rsnm ]; then
        samples=30
    fi

    for crossing in "${crossings[@]}"; do
        read -r name process supply temperature <<< "$crossing"
        run="${bench}_${name}"
        command=(signoff sim "$config" "$bench" --corner "$process"
                 --at "vdd=$supply" --at "temp=$temperature"
                 --samples "$samples" -j 2 --out "$output/$run")

        # Empty only this run's own folder, so the macro reads kept beside it survive.
        rm -rf "${output:?}/$run" "$output/$run.log"

        echo "crossings: $run: ${command[*]}"
        {
            echo "# $(date -u +%Y-%m-%dT%H:%M:%SZ) commit $(git rev-parse --short HEAD)," \
                 "$(git status --porcelain -- cells benches scripts | wc -l) files uncommitted under cells, benches and scripts"
            echo "# ${command[*]}"
        } > "$output/$run.log"
        if ! "${command[@]}" 2>&1 | tee -a "$output/$run.log"; then
            failed+=("$run")
        fi
    done
done

# report the runs that failed or missed a row
if [ "${#failed[@]}" -ne 0 ]; then
    echo "crossings: ${#failed[@]} runs failed: ${failed[*]}"
    exit 1
fi
echo "crossings: all ${#benches[@]} benches ran at ${#crossings[@]} crossings"

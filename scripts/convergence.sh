#!/usr/bin/env bash
# Integration step halving on read_fast
# Runs read_fast at tt once for each method and maximum step, one after the
# other, and keeps each run's printed figures in build/convergence/.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/convergence
mkdir -p "$out"

for method in gear trap; do
    for step in 100e-12 50e-12 25e-12 12.5e-12; do
        echo "convergence: read_fast at tt, $method, maximum step $step s"
        SRAM_BENCH_METHOD=$method SRAM_BENCH_MAX_STEP=$step \
            signoff sim signoff/sram.toml read_fast --corner tt > "$out/read_fast_${method}_${step}.log" 2>&1
        grep -E "access_ns|d0_margin_ns|cpu_seconds" build/signoff/sram.sim.read_fast/spec/read_fast/tt/command.log \
            | tee -a "$out/read_fast_${method}_${step}.log"
    done
done

#!/usr/bin/env bash
# Integration step halving on read_fast
# Runs read_fast at tt once for each setting, one after the other, and keeps
# each run's figures in build/convergence/. A setting is method, reltol and
# maximum step.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/convergence
mkdir -p "$out"

run() {
    local method=$1 reltol=$2 step=$3
    local name="read_fast_${method}_${reltol}_${step}"
    echo "convergence: read_fast at tt, $method, reltol $reltol, maximum step $step s"
    SRAM_BENCH_METHOD=$method SRAM_BENCH_RELTOL=$reltol SRAM_BENCH_MAX_STEP=$step \
        signoff sim signoff/sram.toml read_fast --corner tt > "$out/$name.log" 2>&1
    grep -E "^(access_ns|d0_margin_ns|split_mv|latch_margin_ns|precharge_margin_ns|cpu_seconds) =" \
        build/signoff/sram.sim.read_fast/spec/read_fast/tt/command.log | tee "$out/$name.figures"
}

# Halve the maximum step at the chosen reltol
for step in 200e-12 100e-12 50e-12 25e-12; do
    run gear 1e-4 "$step"
done

# Tighten reltol at the chosen step
run gear 1e-5 100e-12

# Halve the step at the simulator's default reltol, as the benches once ran
for step in 100e-12 50e-12 25e-12 12.5e-12; do
    run gear 1e-3 "$step"
done

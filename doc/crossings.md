# Block benches at the range crossings

The locked corners hold each process at one supply and temperature (ss at 1.62 V and -40 C, ff at 1.98 V and 85 C, sf and fs at 1.62 V and 85 C). The specification allows 1.62 to 1.98 V and -40 to 85 C, so each block's shortest bench is also run once at the crossings that the corners leave out. Every figure here comes from the schematic.

| Crossing | Process | Supply | Temperature | Why |
|---|---|---|---|---|
| slow and cold | ss | 1.62 V | -40 C | the same point as the locked ss corner, run again for one complete table |
| slow and hot | ss | 1.62 V | 85 C | the kit's logic and the amplifier's tail are slowest here |
| fast and hot at low supply | ff | 1.62 V | 85 C | fast devices with the least headroom |
| slow NMOS, fast PMOS, cold | fs | 1.62 V | -40 C | the rsnm_mismatch process at the other end of the temperature range |

## Running the crossings

The script runs every bench at every crossing, one bench at a time on two cores, and keeps each run's folder and output in build/crossings/:

```
scripts/crossings.sh
```

It exits non-zero if any run fails or misses a row. Each run is

```
signoff sim signoff/sram.toml BENCH --corner PROCESS --at vdd=SUPPLY --at temp=TEMPERATURE --samples N -j 2
```

with 30 mismatch samples for rsnm and none for the other benches. The whole script takes about 6 minutes. It is not part of CI.

The tables below come from one run of the script on 2026-12-25 at commit f633531, starting at the UTC times given. The delay line ran last, at 08:22 to 08:23, with cells/delay_line.spice and benches/delay_line.sp as committed in a6a2632 and unchanged in f633531. Every run passed, and no block missed a row or stopped working.

## Bit cell (cell)

The write margin is the bitline level at which a stored 1 flips in a static sweep with the wordline on.

| Crossing | Read current (uA) | Write time (ns) | Write margin (mV) | Standby (nA) | Run |
|---|---|---|---|---|---|
| slow and cold | 60.46 | 0.346 | 479.6 | 0.0088 | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 08:18 |
| slow and hot | 40.96 | 0.541 | 370.6 | 0.0160 | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 08:18 |
| fast and hot at low supply | 55.84 | 0.390 | 401.6 | 0.0278 | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 08:18 |
| slow NMOS, fast PMOS, cold | 62.38 | 0.349 | 402.6 | 0.0087 | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 08:18 |

Note that the lowest read current of all corners and crossings (41 uA) is at slow and hot, below the 43.3 uA of the locked fs corner. The trim codes of ss must therefore hold at 85 C as well as at -40 C.

## Read noise margin (rsnm)

The rsnm row asks for at least 150 mV and the rsnm_mismatch row for at least 50 mV at mean minus 3 sigma.

| Crossing | RSNM (mV) | Sigma, 30 samples (mV) | Mean minus 3 sigma (mV) | Run |
|---|---|---|---|---|
| slow and cold | 499.6 | 5.49 | 478.7 | `--corner ss --at vdd=1.62 --at temp=-40 --samples 30`, 08:18 |
| slow and hot | 498.6 | 4.71 | 479.5 | `--corner ss --at vdd=1.62 --at temp=85 --samples 30`, 08:18 |
| fast and hot at low supply | 476.3 | 4.61 | 457.3 | `--corner ff --at vdd=1.62 --at temp=85 --samples 30`, 08:18 |
| slow NMOS, fast PMOS, cold | 530.2 | 4.61 | 511.5 | `--corner fs --at vdd=1.62 --at temp=-40 --samples 30`, 08:18 |

## Sense amplifier (sa_offset)

These runs have no mismatch, so the offset is the systematic part alone. The periphery bench (about 9 s) is slightly shorter than sa_offset (about 10 s), but only sa_offset gives the offset and the input pair's drain-source margin, so both are run.

| Crossing | Offset, fast (mV) | Offset, low power (mV) | Pair margin (mV) | 100 mV split resolved, both modes | Run |
|---|---|---|---|---|---|
| slow and cold | -8.28 | -1.30 | 61.4 | yes | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 08:18 |
| slow and hot | -4.67 | 3.02 | 199.8 | yes | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 08:19 |
| fast and hot at low supply | -5.76 | 5.94 | 307.1 | yes | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 08:19 |
| slow NMOS, fast PMOS, cold | -5.12 | 0.59 | 299.0 | yes | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 08:19 |

## Column periphery (periphery)

The amplifier delays are taken from the tail enable to out at half supply with a 100 mV split. Cell write is from wr_en to the flip of row 31, and write held means that row 31 holds each written value while row 30 keeps its own.

| Crossing | Precharge (ns) | Bitline write (ns) | Cell write (ns) | Write held | Amplifier, fast (ns) | Amplifier, low power (ns) | Reads correct | Run |
|---|---|---|---|---|---|---|---|---|
| slow and cold | 0.823 | 0.225 | 0.408 | yes | 1.216 | 1.909 | yes | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 08:19 |
| slow and hot | 0.747 | 0.260 | 0.583 | yes | 1.645 | 1.262 | yes | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 08:19 |
| fast and hot at low supply | 0.554 | 0.188 | 0.433 | yes | 0.941 | 0.548 | yes | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 08:20 |
| slow NMOS, fast PMOS, cold | 0.626 | 0.204 | 0.394 | yes | 0.958 | 0.920 | yes | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 08:20 |

At slow and hot the fast-mode amplifier takes 1.645 ns, against 1.21 to 1.23 ns at the locked ss, sf and fs corners and the 1.4 ns that the access budget allows at its worst corner. No row reads this delay directly. The read_fast access time at ss, 1.62 V and 85 C must be checked to see whether the 0.25 ns comes out of the 1 ns left under the 6 ns limit.

## Row decoder (row_decoder)

| Crossing | Decode (ns) | Wordline rise (ns) | Wordline fall (ns) | Highest unselected wordline (mV) | Access energy (pJ) | Run |
|---|---|---|---|---|---|---|
| slow and cold | 0.423 | 0.445 | 0.513 | 0.43 | 1.022 | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 08:20 |
| slow and hot | 0.415 | 0.439 | 0.500 | 0.64 | 1.072 | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 08:21 |
| fast and hot at low supply | 0.295 | 0.331 | 0.383 | 0.86 | 1.190 | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 08:21 |
| slow NMOS, fast PMOS, cold | 0.338 | 0.365 | 0.414 | 0.51 | 1.041 | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 08:21 |

## Delay line (delay_line)

| Crossing | d0 (ns) | dse, code 0 (ns) | dse, code 3 (ns) | Step (ps) | Tap fall (ns) | Energy (pJ) | Late tap (mV) | Run |
|---|---|---|---|---|---|---|---|---|
| slow and cold | 1.548 | 2.159 | 2.265 | 35.2 to 35.5 | 0.164 | 0.402 | 0.27 | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 08:22 |
| slow and hot | 1.526 | 2.139 | 2.257 | 36.3 to 40.9 | 0.163 | 0.415 | 0.47 | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 08:22 |
| fast and hot at low supply | 0.964 | 1.331 | 1.396 | 19.2 to 22.8 | 0.118 | 0.418 | 0.36 | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 08:23 |
| slow NMOS, fast PMOS, cold | 1.186 | 1.669 | 1.764 | 30.8 to 32.1 | 0.134 | 0.408 | 0.37 | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 08:23 |

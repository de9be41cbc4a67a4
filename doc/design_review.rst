Design review
=============

The plan of the macro was reviewed before any design work by reading and hand
calculation. Each finding below names the case that breaks the plan, how bad
it is, what was changed, and the run that covers it. The status column says
whether that run exists in this project yet. Figures quoted here come from
``signoff sim signoff/sram.toml BENCH --corner CORNER`` on the schematic, or
from ``signoff run signoff/sram.toml`` in the clean-clone CI run of
2026-12-25 where that run is named.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - An address that changes at the falling clock edge reaches the decoder
       while the wordline is still on, so the next row takes the previous
       row's data.
     - blocks function
     - The address is registered at the rising edge and row_en gates the
       wordline drivers, the last stage.
     - array bench, address changing at the falling edge (function_typical,
       function_corners). Run at tt, ss and ff with 0 errors; sf and fs have
       no trim code yet.
   * - DR2
     - The mirror amplifier balances near vdd minus the mirror's Vsg while a
       plain inverter trips near vdd/2, so one data value needs a 200 to
       300 mV split.
     - breaks binding rows
     - The output inverter is skewed (lvt 4/0.35 pull-up over a 0.42/2
       pull-down) to trip at the balance level.
     - sa_offset sweeps both ways, fails when out does not cross, prints the
       pair margin, and checks a 100 mV split in both modes
       (split100_fast_ok, split100_lp_ok). Runs at all five corners.
   * - DR3
     - The latch opened with the tail, so dout showed the amplifier's idle
       level and the access time measured the delay-line tap.
     - bench measures the wrong thing
     - The latch opens at dlat. The access time is the last 50% crossing of
       dout before the clock falls, read 0 after 1 and 1 after 0.
     - read_fast, read_lp (scripts/waveform.py, tests/test_waveform.py).
       Run at tt, ss and ff.
   * - DR4
     - Taps that fall a tap delay after clk turn the tail and latch on again
       at the next cycle with no split.
     - can block function at a late code
     - Every delay-line stage is gated by clk, so every tap falls within
       0.12 to 0.22 ns of clk falling (delay_line bench, fall_ns).
     - trim bench, all four codes at a 10 ns cycle with a 4 ns low phase,
       prints late_enable_v (0.1 mV at tt, ss and ff). Run at tt, ss, ff.
   * - DR5
     - The input pair's headroom closes at a corner the plan did not check.
     - degrades margin
     - sa_offset prints pair_margin_mv and is sampled at five corners. The
       least margin is at ss and -40 C (61.5 mV nominal, 47.6 mV over 30
       samples), not at fs.
     - sa_offset at five corners. Run.
   * - DR6
     - A write enable left from the previous cycle pulls a bitline during a
       read.
     - breaks fast_access
     - Every enable is gated by d0, which follows the clock tree, the
       registers and the decoder. sram_ctrl is simulated as kit cells.
     - array bench (a read follows a write of opposite data to another row)
       and read benches. Run at tt, ss and ff.
   * - DR7
     - read_failure ran on plain models and gave zero.
     - a binding row that can't fail
     - The row is sampled at all five corners.
     - model bench. Not built yet (listed in signoff/pending).
   * - DR8
     - The array bench held about 6,500 devices.
     - breaks CI
     - Load cells are lumped per bitline, dout drives one kit inverter.
     - The lumped loads are typed out by scripts/make_netlists.py. The
       lumped bench checked them once against 31 real cells at tt and ff
       (doc/lumped_load_check.md). The array bench prints run_minutes: 35.3
       minutes at tt, 38.4 at ss and 35.4 at ff in the clean-clone CI run of
       2026-12-25, five benches sharing 8 cores.
   * - DR9
     - The failure arithmetic took a zero-mean offset.
     - degrades margin
     - The model takes the measured offset mean and sigma and the split
       spread.
     - model bench. Not built yet (listed).
   * - DR10
     - CI came to about 275 core-minutes.
     - breaks CI
     - Faults are aimed at short benches.
     - whole CI time, recorded in the README.
   * - DR11
     - The access budget missed d0, a slow amplifier and the trim step.
     - degrades margin
     - The budget is 2.25 ns typical and 5.0 ns worst.
     - read_fast. Run at tt, ss and ff (3.28, 5.12 and 2.41 ns).
   * - DR12
     - The tail energy counted 3 ns of on-time.
     - degrades margin
     - The energy bench integrates over a whole 10 ns cycle with a 6 ns
       high phase.
     - energy bench. Runs at tt.
   * - DR13
     - The plan's standby figures already exceed the 2 uA stretch row.
     - stretch row
     - The datasheet reports the measured figure.
     - leakage bench at ff. Run, missed (see the README).
   * - DR14
     - Minimum nfets have a threshold sigma of about 55 mV in this kit.
     - breaks rsnm_mismatch and sa_offset
     - Cell nfets are 0.84/0.30 and 1.68/0.30, the input pair 4/0.5 and the
       mirror lvt 8/0.5.
     - rsnm_mismatch at sf (mean minus 3 sigma 284.7 mV) and sa_offset at
       five corners (sigma 6.6 to 7.5 mV). Run.

Findings of the second plan review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - A trim code chosen at one supply and temperature of its process can
       lose its split at the other end of the range, since the split scales
       roughly with supply.
     - degrades the read_failure margin
     - A code is accepted only if its split, failure probability and access
       time pass at the four supply and temperature extremes of its process.
     - Not built yet: the trim bench runs at the locked corners only, and the
       model does not exist. Listed in signoff/pending.
   * - R2
     - d0 can rise before a registered address has decoded once a routed clock
       tree delays the registers, so the previous row's wordline pulses while
       new write data is driven.
     - blocks function
     - The macro netlist puts two clock-buffer levels (clkbuf_4, clkbuf_8)
       between the clock pin and the registers while the delay line starts
       from the pin. d0 sits about 1.0 ns after clk at tt.
     - read benches write row 0 right after an access to row 31, read row 31
       back (disturb_errors) and print d0_margin_ns, the time from the decode
       settling to d0 (0.246 ns at tt, 0.346 ns at ss, 0.131 ns at ff, with
       no error in row 31). A routed netlist with wire loads is not simulated
       yet, because the flow is not built.

Findings of the design work
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D1
     - The wordline reaches 10% 0.37 ns (tt) to 0.52 ns (ss) after row_en
       falls, while d0 falls about 0.15 ns after clk, so precharge starts
       while the wordline is still partly on.
     - degrades margin
     - None yet. A read is not disturbed by it, and after a write the cell
       sees a read-like condition with 382 mV of noise margin.
     - array bench at tt, ss and ff (0 errors). Listed in signoff/pending
       until d0's fall is delayed or the overlap is shown harmless at every
       corner.
   * - D2
     - The kit's sf parameter file makes nfet_01v8 faster and pfet_01v8
       slower (nfet vth0 lower by 27 mV), the reverse of slow NMOS and fast
       PMOS. rsnm_mismatch therefore runs at fast NMOS and slow PMOS.
     - row at another corner than its reason says
     - None in the locked limits. That corner gives the lower read margin of
       the two (306 mV against 384 mV at fs, nominal), so the row is not
       easier there.
     - rsnm at sf and fs. Run.

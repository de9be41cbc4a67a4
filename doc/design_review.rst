Design review
=============

The plan of the macro was reviewed before any design work by reading and hand
calculation. Each finding below names the case that breaks the plan, how bad
it is, what was changed, and the run that covers it. The status column says
whether that run exists in this project yet. Figures quoted here come from
``signoff sim signoff/sram.toml BENCH --corner CORNER`` on the schematic, or
from ``signoff run signoff/sram.toml`` in the clean-clone CI run of
2026-12-26 at 647515c where a status says CI run. Every status below is
retaken from that run unless it names another.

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
       function_corners). Run at all five corners in the clean-clone CI run
       of 2026-12-25, 0 errors.
   * - DR2
     - The mirror amplifier balances near vdd minus the mirror's Vsg while a
       plain inverter trips near vdd/2, so one data value needs a 200 to
       300 mV split.
     - breaks binding rows
     - The output inverter is skewed (lvt 4/0.35 pull-up over a 0.42/2
       pull-down) to trip at the balance level.
     - sa_offset bisects the split at which out crosses half supply, fails
       when out does not cross within 150 mV each way, prints the pair
       margin, and checks a 100 mV split in both modes (split100_fast_ok,
       split100_lp_ok). Runs at all five corners.
   * - DR3
     - The latch opened with the tail, so dout showed the amplifier's idle
       level and the access time measured the delay-line tap.
     - bench measures the wrong thing
     - The latch opens at dlat. The access time is the last 50% crossing of
       dout before the clock falls, read 0 after 1 and 1 after 0.
     - read_fast, read_lp (scripts/waveform.py, tests/test_waveform.py),
       and the latch rows of L3. Run at all five corners in CI.
   * - DR4
     - Taps that fall a tap delay after clk turn the tail and latch on again
       at the next cycle with no split.
     - can block function at a late code
     - Every delay-line stage is gated by clk, so every tap falls within
       0.12 to 0.22 ns of clk falling (delay_line bench, fall_ns).
     - trim bench, all four codes at a 10 ns cycle, prints late_enable_v
       (0.3 to 0.5 mV at the five corners, trim runs of 2026-12-25 named in
       the README), and the delay_line bench's late_tap_v. Run.
   * - DR5
     - The input pair's headroom closes at a corner the plan did not check.
     - degrades margin
     - sa_offset prints pair_margin_mv and is sampled at five corners. The
       least margin is at ss and -40 C (93.3 mV nominal on the extracted
       column), not at fs.
     - sa_offset at five corners. Run.
   * - DR6
     - A write enable left from the previous cycle pulls a bitline during a
       read.
     - breaks fast_access
     - Every enable is gated by d0, which follows the clock tree, the
       registers and the decoder. sram_ctrl is simulated as kit cells.
     - array bench (a read follows a write of opposite data to another row)
       and read benches. Run at all five corners in CI.
   * - DR7
     - read_failure ran on plain models and gave zero.
     - a binding row that can't fail
     - The row is sampled twice at all five corners. In each sample the
       model bench simulates 16 amplifiers, each in its own extracted
       column, and 64 separately placed cells, and a run with plain models
       prints no failure probability at all. A narrow wordline driver
       planted in row 31 drops the model's split at the tail to 0.03 mV.
     - model bench (read_failure) in the CI run: worst sample 2.2e-45 at
       sf. The planted fault is caught by the split_model_floor row in the
       same run's faults check. It gave a failure probability of 0.67 and
       0.75 in the two samples at tt in a run of the model bench on a
       patched copy at 45fa2c4, not repeated since. Run.
   * - DR8
     - The array bench held about 6,500 devices.
     - breaks CI
     - Load cells are lumped per bitline, dout drives one kit inverter.
     - The lumped loads are typed out by scripts/make_netlists.py. The
       lumped bench checked them once against 31 real cells at tt and ff
       (doc/lumped_load_check.md), again with the 0.42/0.60 access device:
       capacitance within 0.02 %. The array bench's cost is L5's.
   * - DR9
     - The failure arithmetic took a zero-mean offset.
     - degrades margin
     - The model takes each sample's measured offset mean and sigma and the
       split spread from the cells' current spread, and takes the worse of
       the two data values.
     - model bench in the CI run: offset means of -3.6 to -6.7 mV, sigmas
       of 6.1 to 8.5 mV, split at the tail 129.3 mV or more in the model
       and 119.0 mV or more in the column. Run.
   * - DR10
     - CI came to about 275 core-minutes.
     - breaks CI
     - The model bench reads in both modes only with plain models and in
       fast mode alone in its samples, and the circuit fault reruns a
       one-corner split run (model_split) instead of read_failure's ten
       samples, which ran one after another and took 21 minutes.
     - CI run: 41.2 minutes on 8 cores and 191.2 core-minutes, within
       the 45 minutes and 200 core-minutes of T10. Run.
   * - DR11
     - The access budget missed d0, a slow amplifier and the trim step.
     - degrades margin
     - The budget is 2.25 ns typical and 5.0 ns worst.
     - read_fast at five corners. Worst 4.830 ns at ss, and 5.188 ns at
       ss, 1.62 V and 85 C (CI run).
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
     - Cell nfets are 0.42/0.60 (access) and 1.68/0.30, the input pair 4/0.5
       and the mirror lvt 8/0.5, drawn as fingers.
     - rsnm_mismatch at fs (mean minus 3 sigma 503.1 mV) and sa_offset at
       five corners on the extracted column (sigma 6.47 to 7.18 mV). Run in CI.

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
     - scripts/trim_extremes.sh (make trim-extremes) runs the read benches
       at the four extremes of each process. Run: split and access hold for
       every code at 71cf434 (least split 85.6 mV). The codes are now
       chosen by the trim sweep at the 20 extremes (T4), whose chosen codes
       split 123.6 to 235.3 mV on the final circuits, and read_lp ran again
       at the 20 extremes at b05144e: every low-power code holds (the
       datasheet's trim procedure). scripts/model_extremes.sh
       (make model-extremes) ran the model bench there at 45fa2c4, not
       repeated since.
   * - R2
     - d0 can rise before a registered address has decoded once a routed clock
       tree delays the registers, so the previous row's wordline pulses while
       new write data is driven.
     - blocks function
     - The macro netlist puts two clock-buffer levels (clkbuf_4, clkbuf_8)
       between the clock pin and the registers while the delay line starts
       from the pin. d0 sits about 1.1 ns after clk at tt.
     - read benches write row 0 right after an access to row 31, read row 31
       back (disturb_errors) and print d0_margin_ns, the time from the decode
       settling to d0. The macro benches now drive the registers from the
       routed clock tree of the OpenROAD flow, with its wire loads. The
       access latches now settle the decode in the low phase (T3): least
       1.200 ns at ss over five corners in the CI run, no error in row 31.
       The flow meets setup with 0.055 ns (doc/flow_attempts.md).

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
     - pre_n now waits for a replica wordline (L7).
     - precharge_after_wordline rows at five corners, least 4.582 ns
       (fast) and 18.561 ns (low power), both at ss (CI run).
   * - D2
     - The kit's sf parameter file makes nfet_01v8 faster and pfet_01v8
       slower (nfet vth0 lower by 27 mV), the reverse of slow NMOS and fast
       PMOS. rsnm_mismatch therefore runs at fast NMOS and slow PMOS.
     - row at another corner than its reason says
     - The lock now runs rsnm_mismatch at fs (L6).
     - rsnm at sf and fs: 447.8 mV at sf and 521.2 mV at fs, and
       rsnm_mismatch at fs 503.1 mV (CI run). Run.

Findings of the review of the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - The bitline moved 100 mV in 25 to 50 ps while the trim taps were
       three stages apart, so no code placed sensing at a chosen split.
     - defeats the technique
     - The access device is 0.42/0.60 (about 73 uA at tt). dse passes one
       trim stage whose node carries zero to three units of switched gate
       load, about 25 ps a unit at tt.
     - trim sweep at the 20 supply and temperature extremes on the
       extracted column, splits of codes 0 to 3 in trim.toml and the
       datasheet (make trim-sweep of 2026-12-26). Run.
   * - L2
     - The split was taken at dse, up to 1.35 ns before the tail reached the
       amplifier.
     - bench measures the wrong thing
     - The split is taken where column 31's tail enable crosses half supply.
       sense_enable drives each tail from dse through one NAND2 and inverter,
       with the mode steered there.
     - trim bench and read_fast (split_at_tail_fast, split_at_tail_fast_max
       rows). Run in CI at five corners.
   * - L3
     - dlat came from a copy that tracked neither the tail's start nor the
       amplifier.
     - breaks DR3
     - dlat comes from a doubled replica amplifier on the far end of the tail
       nets, with a built-in imbalance of 37 to 78 mV (over 7.8 sigma of its
       own offset) and the drawn amplifier's wiring.
     - read_fast and read_lp (latch_after_sense_fast, latch_after_sense_lp
       rows) at five corners. Run in CI.
   * - L4
     - The macro transients ran at the default 100 ps step and reltol 1e-3.
     - figures not converged
     - gear, reltol 1e-4 and a 100 ps maximum step for every timing bench.
     - doc/convergence.md, with the halving runs. Run.
   * - L5
     - The array bench cost 35 to 38 minutes a corner.
     - breaks CI
     - A critical-column run on a netlist whose other 31 columns are gate
       loads, then one critical-row run in both modes. Both checkerboards
       on every cell of both. The array runs at reltol 1e-3 with trtol 15
       and device bypass, which moves no edge further than reltol 1e-3
       alone (doc/convergence.md); array_converged runs the same checks at
       the timing setting, outside CI.
     - .ci/run prints its wall and core minutes, the array bench its minutes
       (13.4 minutes at tt in the run named in doc/convergence.md; the
       five corners of CI in the README). Run.
   * - L6
     - rsnm_mismatch ran at sf, which is fast NMOS in this kit.
     - wrong corner for a binding row
     - The lock now runs it at fs.
     - rsnm_mismatch at fs, 30 samples. Run in CI.
   * - L7
     - Precharge started while the wordline was still partly on.
     - can corrupt a read or a write
     - pre_n waits for a replica wordline, driven and loaded as row 31's,
       to fall below a low-trip receiver.
     - read_fast and read_lp (precharge_after_wordline rows) at five
       corners. Run in CI.
   * - L8
     - README figures came from no named run.
     - datasheet would mislead
     - Every figure names its run and says schematic or extracted.
     - README. Done for this landing.
   * - L9
     - No wire load on the wordlines or the control nets.
     - small
     - Each wordline and column-wide control net gets a pi of 90 to 100 ohm
       and 20 to 25 fF, as estimates until the array is drawn.
     - scripts/make_netlists.py. Built.
   * - L10
     - The kit's logic is slowest at ss and 85 C, which no locked corner
       reaches.
     - degrades margin
     - Checked at the crossings.
     - read_fast at ss, 1.62 V and 85 C is now a row (T4): 5.188 ns, split
       143.3 to 158.6 mV (CI run). The crossing runs of doc/crossings.md
       found ss's code 0 at 89 mV there at 6847497, which was recorded but
       not kept as a row until T4. The periphery bench's start-up write of every
       row at once failed at the two hot crossings; the bench now writes
       row 31 alone and passes there (doc/failures/periphery_bench_start_up.md).

Findings of the model, logic and flow work
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - M1
     - A read right after a write of 1 moved din_q at the clock edge, and
       the write driver's inverter, which couples 3.2 fF into bl in the
       drawn column, lifted the floating bl by about 140 mV just as
       precharge turned off. The split at the tail came out 28 and -46 mV
       in two samples at tt.
     - degrades margin, defeats read_failure
     - din_q loads only on a write (doc/failures/bitline_kick_from_write_data.md).
     - model bench samples (a read of 0 right after a write of 1s to row
       30), read benches. Run in CI.
   * - M2
     - The read benches timed only reads that follow a read, while in fast
       mode a read right after a write is 50 to 170 ps slower.
     - bench measures the wrong thing
     - read_fast and read_lp time 1 and 0 both right after a write and
       after a read, and report the worst.
     - read_fast, read_lp at five corners in CI: fast mode's worst is right
       after a write, low power's after a read (0.34 to 1.85 ns slower,
       from the replica's history). Run.
   * - M3
     - The model's split at the tail is 11 to 27% above the column's,
       because it leaves out the wordline's and the amplifier's coupling
       into the bitlines.
     - model optimistic
     - None in the model. The datasheet gives both splits at every corner,
       and the worst sample still fails with about 1e-25 on the column's
       split.
     - model bench (split_model_mv, split_column_mv). Run.
   * - M4
     - The flow's setup slack is negative at both corners: din_q and addr_q
       reach their ports later than one gate budget before d0.
     - binding row missed
     - Fixed by T3: the access is held in latches that settle the decode
       in the low phase, and d0 moved six stages earlier.
     - flow bench in the CI run: setup 0.055 ns, hold 0.149 ns. Closed.


Findings of the review of the model, logic and flow work
--------------------------------------------------------

The landing with the model, the control logic's bench and the flow was
reviewed by a clean-clone CI run, by reading its netlists, benches, RTL,
constraints and layout script, by energy runs of both modes and by runs of the
full 1024-cell netlist. The changes that followed were read again (P1 to P5).
Each status below comes from the clean-clone CI run named in the README,
unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - T1
     - A low-power read cost as much as a fast one (17.7 against 17.4 pJ at
       tt), because in both modes the read wordline stayed on until the
       clock fell and precharge then restored one bitline of every column
       from ground.
     - defeats the low-power mode
     - In a read the wordline falls when the tail turns on: the tail
       drivers' nands pull cut_n low, which ends it at the row decoder's
       group enables, about 0.45 ns after the tail at tt (dse also clears
       row_q). A read-done latch in sense_enable closes the output latches
       and then turns the tails off once the replica has resolved. The
       replica wordline is a quarter-scale copy. Low-power read energy has
       its own row (doc/energy_attempts.md).
     - read_energy and read_energy_lp, with each phase printed, and
       lowest_bitline_v in read_fast and read_lp. CI run: fast 16.71 pJ
       (12.01 high, 4.70 low), low power 15.95 pJ (12.57 high, 3.38 low),
       against 19.00 and 20.01 pJ before. The low-power row (8.7 pJ) is
       missed after three recorded attempts and stays in signoff/pending
       as out of reach with the drawn amplifier. Lowest read bitline 0.622
       V at ss (row lowest_read_bitline_fast, at least 0.05 V).
   * - T2
     - The awake macro leaks 67.2 uA at ff and 85 C against the stretch
       row's 2 uA.
     - stretch row, idle frames
     - A sleep pin with headers, not built yet.
     - standby_leakage, printed as missed: 70.2 uA at ff
       (CI run). Open.
   * - T3
     - flow_setup_slack missed by 0.247 ns (slow) and 0.124 ns (fast):
       addr_q and din_q left rising-edge registers behind 0.58 ns of routed
       clock tree, later than a 0.3 ns gate budget before d0.
     - release gate
     - cs, we, the address and the write data are held in latches open only
       while clk, d0, dse and the replica wordline are low, so the decode
       settles in the low phase. d0 now taps the fourth stage of the delay
       line, six stages earlier, since it only has to follow the tree to the
       row gate. Every edge in flow/sram_ctrl.sdc is simulated at its
       Liberty corner's conditions (doc/flow_attempts.md).
     - flow bench: setup 0.055 ns (slow, the dout check) and hold
       0.149 ns, no violation (CI run; flow attempt 9 with the read-done
       latch, whose output-latch hold is timed at transistor level by
       output_held_fast and output_held_lp). read_fast times a read of 0
       after a deselected cycle at every corner. Closed.
   * - T4
     - At 1.62 V and 85 C the split at the tail fell to 67.6 mV at tt and
       66.8 mV at ss, and ff was on its last code, because the cell reads
       a third less there while an inverter stage hardly slows.
     - technique's margin
     - A tracking stage between d0's tap and the trim stage discharges
       through a copy of the cell's read stack. The codes are chosen by the
       trim sweep at the four extremes of each process (trim.toml).
     - rows split_at_tail_fast_low_hot, split_at_tail_fast_max_low_hot and
       fast_access_low_hot at tt, ss and ff: split 133.6 to 158.6 mV,
       access at most 5.188 ns (CI run). Closed.
   * - T5
     - The energy bench's lumped columns lacked the drawn column's wiring,
       so the figure was about 15% low.
     - row measured the wrong way
     - Every lumped column carries the drawn column's extracted wiring on
       each of its nets (layout/column_wiring.tsv, doc/macro_netlists.md).
     - read_energy on the critical-row netlist, every column simulated.
       16.71 pJ at tt (CI run). Closed.
   * - T6
     - The drawn column cannot abut its neighbour (din on met4 crosses the
       edge).
     - blocks the array
     - Not built yet.
     - Open, with the sleep state's work.
   * - T7
     - The wordline, tail and control wire estimates assumed a 120 um row.
     - stale estimates
     - Every row wire is the drawn wordline strap over 32 pitches, 115.6 ohm
       and 59.8 fF, and each wordline carries its columns' own wiring.
     - scripts/make_netlists.py and tests/test_column_wiring.py. Built.
   * - T8
     - A superseded probe run under build/ was tracked.
     - committed output
     - build/ is untracked.
     - The repository. Done.
   * - T9
     - This table quoted superseded figures.
     - record misleads
     - Every status is retaken from the clean-clone CI run named in the
       README.
     - This table. Done.
   * - T10
     - CI took 43.5 minutes and 192.8 core-minutes against 45 and 200.
     - CI at its limit
     - The read benches' writes in low-power mode take the fast cycle, and
       the trim sweep, the full netlist and the extremes stay outside CI.
       The array's row run and the model's plain run write at the fast
       cycle in both modes, the energy benches stop after the measured
       cycle, the model's split-only reads stop after the split curve, and
       the leakage bench stops at 60 ns (doc/convergence.md). The read
       benches and the model run on the read netlist, without the decoder
       parts that their rows never switch (doc/macro_netlists.md); the
       offset bench and the model's offset ensemble bisect each offset by
       operating points, and the model's plain run reads low power without
       writing again (doc/convergence.md).
     - .ci/run's closing line: 40.6 minutes and 210.3 core-minutes in the
       clean-clone run at b50b485, against a budget since tightened to 35
       minutes and 140 core-minutes; the machine ran the same benches at
       least 10% slower than the one that landed 322caba (39.8 minutes,
       185.5 core-minutes). doc/ci_cost.md gives the cost of each bench and
       the cuts tried. Open, listed in signoff/pending as ci_core_minutes.
   * - T11
     - The full netlist read 0.44 ns slower at tt than the critical-row
       netlist, and at ss dout moved after the clock had fallen.
     - breaks fast_access on the drawn macro
     - The lumped columns carry the drawn column's wiring, and the tail
       drivers are 30/12 um for about 0.5 pF.
     - full_netlist bench (make full-netlist), doc/macro_netlists.md:
       on the final circuits the full netlist reads 3 to 12 ps slower
       than the critical-column netlist at all five corners, 0.3% at most
       (runs of 2026-12-26 at 8a687f5, and at 0b59036 for tt); on the
       earlier circuits 4 ps (tt) and 23 ps (ss).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case in the first draft of the changes
     - Severity
     - Fix
     - Covered by, status
   * - P1
     - Latching the address alone and moving d0 earlier would let we_q and
       cs_q reach their gates after d0.
     - data
     - cs, we, the address, the write data and row_q share one capture
       window, and the gating checks hold every latched enable to clk's
       rise at its gate.
     - flow bench (gating checks), logic bench, read_fast's read after a
       deselected cycle: every gating check meets by 1.85 ns or more
       (doc/flow_attempts.md), 0 logic bench failures (CI run). Closed.
   * - P2
     - Tracking stages in place of all three stages after d0 would over-
       correct the split at ss and hot.
     - over-corrects
     - One tracking stage in place of two plain stages, 277 ps at ss and
       -40 C (delay_line bench).
     - trim sweep at the 20 extremes on the final circuits (trim.toml,
       commit 53c919a): chosen codes split 123.6 to 235.3 mV. Closed.
   * - P3
     - A cut taken from dlat's level would reset the replica and loop.
     - saves nothing, and loops
     - The cut comes from the tail drivers' nands, which follow dse and
       not the tails' level. The read-done latch is set by dlat and
       cleared by dse's fall, and it ends dlat itself, so nothing is taken
       from dlat's level after the latch is set.
     - read_fast and read_lp latch rows at every corner (CI run): latch
       after sense at least 0.169 ns (fast) and 0.292 ns (low power),
       latches open at least 0.707 ns, sa_out held at least 1.542 ns
       (fast) and 0.727 ns (low power) after they close. Closed.
   * - P4
     - Headering only the wordline drivers misses the 2 uA row.
     - misses the 2 uA row
     - Not built yet.
     - Open, with the sleep state's work.
   * - P5
     - A 1 us sleep at every corner in CI would cost about 38 core-minutes.
     - breaks CI
     - Not built yet.
     - Open, with the sleep state's work.

Findings of the review of the read-done latch and the cut
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - V1
     - precharge_after_wordline_fast and _lp were taken in reads only,
       whose wordline the cut ends about 1.6 ns after it rises, so they
       read 4.5 to 5.3 ns whatever precharge did. The hazard is in a
       write, whose wordline stays on until the clock falls. The replica
       wordline's group enable was a NAND2, while the real one is a NAND3.
     - a row that can't fail
     - The read benches take the margin over the writes of row 31 as well
       as the timed reads and report the least, printing each cycle's
       margin. The replica's group enable is a copy of the decoder's NAND3,
       its third input tied on.
     - read_fast and read_lp at every corner (CI run at b50b485): a write
       sets the margin everywhere, at least 0.531 ns (ff), and
       read_fast_low_hot prints it at 1.62 V and 85 C. Closed.
   * - V2
     - The read-done latch and the clock's fall race to end a read inside
       the specified range. At ss, 1.62 V and 85 C dlat ends only 0.11 ns
       before the clock falls at the pin, and latch_en falls after it. The
       datasheet placed the race outside the range, and the latch rows ran
       at the five corners only.
     - document wrong, check missing
     - Rows latch_open_fast_low_hot and output_held_fast_low_hot at 1.62 V
       and 85 C at tt, ss and ff. The datasheet's operation gives the edges
       that end a read and says where the two paths race.
     - read_fast_low_hot at tt, ss and ff (CI run at b50b485): open at
       least 0.914 ns (ff), sa_out held at least 1.859 ns (ff). Closed.
   * - V3
     - A plain 5 fF capacitor, no kit device or wire estimate, set part of
       the tails-off delay.
     - ideal element
     - A 1/0.9 nfet_01v8 gate load, within 8 ps of the old delay.
     - tests/test_cell_capacitors.py; output_held rows (CI run at ce834dd).
       Closed.
   * - V4
     - The split's 100 to 250 mV range omitted that the kit cells lack
       layout parasitics, and no dout load was named.
     - document misleads
     - The datasheet, trim.toml and README say so, and the Pins table names
       one inv_1 on each dout.
     - doc/datasheet.md. Done.

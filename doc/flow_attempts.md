# sram_ctrl flow attempts

sram_ctrl is run through the stock OpenROAD flow on sky130hd with `bash scripts/flow.sh`, and the routed layout is timed one Liberty corner at a time: slow is ss_100C_1v60 and fast is ff_n40C_1v95. Every run must end with no routing or antenna violations and with setup and hold slack of at least 0 ns at both corners, with the 5% derate in flow/sram_ctrl.sdc. A limit that is still missed after three recorded attempts stays pending with its best figure.

## Design

From attempt 5 on, cs, we, the address and the write data are held in latches instead of rising-edge registers. The latches are open while `capture = ~(clk | d0 | dse | wl_replica)` is high, which is the low phase once the delay line's taps are low and the replica wordline is off, and they close at the rising edge. The decode therefore settles while precharge is on, no address moves while a wordline is on, and the tail enables hold until dse is low. The write data latch opens only when we is also high, so a read never moves din_q. row_q, the access's wordline enable, is latched beside cs_q and cleared when a read's dse rises, which cuts the read wordline without a second gate between d0 and row_en (doc/failures/read_cut_on_row_enable_path.md).

clk now reaches only the gates that join it with the taps, and every latch takes its enable from one of them. flow/latch_enable.tcl sizes up the gates that drive the three groups of latch enables (the access latches, the 32 write data latches and the 32 output latches), since the clock tree is built on clk alone.

## Attempts

Slacks are in ns. Every run was `bash scripts/flow.sh` from the project's root.

| Attempt | Change | Violations | Setup slow | Hold slow | Setup fast | Hold fast | Date |
|---|---|---|---|---|---|---|---|
| 1 | First cut (f73b428): d0 at the plan's 1.2 ns at both corners, sa_out held 0 ns after clk falls | 0 | -0.9653 | -1.0979 | 0.3030 | -0.4587 | 2026-12-25 |
| 2 | d0, dse and sa_out edges from the transistor benches at each corner, with the 5% derate. Tail enables held to dse. Clock tree on clk alone, latch-enable gates sized up | 0 | -0.4090 | 0.9585 | -0.1881 | 0.2424 | 2026-12-25 |
| 3 | As 2, with the ports unbuffered and no dfrtp_1 | 0 | -0.2469 | 1.0844 | -0.1243 | 0.3383 | 2026-12-25 |
| 4 | Read wordline cut at dse through row_q, registers as in 3 (4534942) | 0 | -0.2449 | 0.3321 | | | 2026-12-25 |
| 5 | Access latches in the capture window, before row_q, with the former 4.4 ns dlat and 0.3 ns gate budgets, in a scratch copy of the tree | 0 | 0.4716 | 0.3779 | 1.2347 | 0.1467 | 2026-12-25 |
| 6 | Access latches and row_q, every edge simulated; sa_out taken to arrive at dlat's rise, from the delay_line and sense_enable benches | 0 | -0.4791 | 0.5843 | 2.6160 | 0.2128 | 2026-12-25 |
| 7 | As 6, with sa_out's arrival and release from read_fast at the Liberty corners' conditions | 0 | -0.7265 | 0.6272 | 2.5998 | 0.2272 | 2026-12-25 |
| 8 | d0 on the fourth stage of the delay line instead of the tenth, the tracking stage and the heavy macro netlists; every edge retaken at the chosen trim codes (doc/failures/flow_dout_at_slow_corner.md) | 0 | 0.1132 | 0.4136 | 2.3991 | 0.1493 | 2026-12-26 |
| 9 | Read wordline cut at the row decoder's group enables, read-done latch in sense_enable, quarter-scale replica wordline (53c919a): decode and sa_out's resolution retaken; sa_out's hold against clk's fall cut, as the output latches now close on dlat's fall (see below) | 0 | 0.0546 | 0.4140 | 2.3929 | 0.1493 | 2026-12-26 |

Attempt 4 kept only the worse of the two corners (build/flow_figures.txt), which the table gives in the slow columns. Attempts 6 and 7 differ only in the SDC. Attempt 9 is the present state, and it meets setup and hold at both corners; the control logic and its routed tree are those of attempt 8.

## Slack by check

scripts/flow_sta.tcl prints the worst setup slack of each kind of check into build/flow/sta_slow.log and sta_fast.log. For attempt 9:

| Check | Slow | Fast |
|---|---|---|
| latched enables against the clock gates (inferred gating checks) | 1.8514 | 2.6792 |
| addr_q and din_q against d0 less the decode | 0.3380 | 2.3929 |
| fast_en and lp_en against dse at trim code 0 | 1.5342 | 2.5898 |
| dout against clk's fall | 0.0546 | 3.8869 |

The dout check lost 0.059 ns from attempt 8: the read-done latch's nand puts a third device in dlat's path and a little more gate on dse, so sa_out31 resolves 56 ps later at the slow conditions (4.5861 against 4.5303 ns).

The gating checks hold each latched enable to clk's rise at its gate, which comes before d0's rise, so they are stricter than a check against d0.

## Analog edges

Every edge in flow/sram_ctrl.sdc is a transistor-level figure at its Liberty corner's conditions (slow: ss, 1.60 V, 100 C; fast: ff, 1.95 V, -40 C), in ns from the clk pin's edge, at the trim codes of trim.toml (ss 0, ff 2). dse's edge is the earliest code's.

| Edge (ns) | Slow | Fast | Source |
|---|---|---|---|
| d0 rise after clk rises | 0.8451 | 0.3846 | delay_line |
| d0 fall after clk falls | 0.1635 | 0.0869 | delay_line |
| dse rise, trim code 0 | 1.4733 | 0.6283 | delay_line |
| address to decoded row, slowest of four edges | 0.4347 | 0.2147 | row_decoder (up0) |
| sa_out31 resolved after clk rises, before the output latches close, latest read | 4.5861 | 1.6619 | read_fast waveform table |

The runs were:

```
signoff sim signoff/sram.toml delay_line --corner ss --at vdd=1.6 --at temp=100
signoff sim signoff/sram.toml delay_line --corner ff --at vdd=1.95 --at temp=-40
signoff sim signoff/sram.toml row_decoder --corner ss --at vdd=1.6 --at temp=100
signoff sim signoff/sram.toml row_decoder --corner ff --at vdd=1.95 --at temp=-40
signoff sim signoff/sram.toml read_fast --corner ss --at vdd=1.6 --at temp=100
signoff sim signoff/sram.toml read_fast --corner ff --at vdd=1.95 --at temp=-40
```

The delay_line runs are of 2026-12-26 on the circuits of attempt 8 (the delay line has not changed since); the row_decoder and read_fast runs are of 2026-12-26 on commit 53c919a. The read_fast edges were read from the waveform table of each run (sa_out31, latch_en and clk) over the five timed reads: the last half-supply crossing of sa_out31 after the clock rises and before latch_en falls at the far end. The SDC takes each rise 5% early and each fall and sa_out's resolution 5% late. dse, wl_replica and dlat take no edge: they join only gates whose gating checks against them are cut, and the timer opens the output latches at clk's rise, so dout follows sa_out from its resolution.

Up to attempt 8 the SDC also held sa_out to the output latches until after clk's fall, with sa_out's first move after that fall from read_fast (2.7798 ns slow, 1.4204 ns fast). From attempt 9 the read-done latch ends dlat in the high phase, which closes the output latches, and only then turns the tails off, so sa_out moves before clk falls (at ss, 1.60 V and 100 C the latches stay open until clk's fall, which then closes them). The timer cannot see that closing edge, as dlat's gating is cut, so flow/sram_ctrl.sdc cuts the hold check from sa_out, and the transistor benches time it at every corner instead: output_held_fast and output_held_lp (sa_out31's first move after latch_en has fallen at the far end, at least 0) and latch_open_fast and latch_open_lp (the open time, at least 0.6 ns against dlxtp_1's minimum pulse and setup at the slow Liberty corner). The hold slack above is that of the remaining checks.

The timer opens the access latches at clk's and d0's fall, not at the replica wordline's, which in a write at the slow conditions falls well after clk. The transistor benches measure the decode against d0 directly, with the latches opening as late as they do (d0_after_decode, read_fast at every corner).

The read_fast runs at the Liberty conditions simulated the routed tree of attempt 7. Attempt 8's tree has the same cells and sinks, with other wire parasitics (insertion 0.4732 ns slow and 0.1837 ns fast).

## Earlier setup miss

In attempt 7, with every edge simulated at the slow conditions, the dout check missed by 0.7265 ns: d0 tapped the tenth stage of the delay line, and the fast read at 1.60 V and 100 C took longer than its 6 ns high phase. d0 now taps the fourth stage (doc/failures/flow_dout_at_slow_corner.md), and the same read takes 5.30 ns.

## Clock tree

`python3 scripts/clock_tree.py` writes the routed clock tree to build/flow/sram_clock_tree.spice as the subcircuit `sram_clock_tree`, with ports clk, gates, vdd and vss, and prints the insertion delay and skew of its sinks from OpenSTA without derate. A register clocked straight from the tree stops the script. For attempt 8:

| Corner | Sinks | Insertion, rise (ns) | Skew, rise (ns) | Insertion, fall (ns) | Skew, fall (ns) |
|---|---|---|---|---|---|
| slow | 5 | 0.4732 | 0.0005 | 0.5231 | 0.0009 |
| fast | 5 | 0.1837 | 0.0002 | 0.2036 | 0.0004 |

* Column periphery timing
.include $ROOT/cells/sram_column.spice

vsupply vdd 0 {vdd}

* buffer every control through two kit inverters for real edges
.subckt bench_buffer in out vdd
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_buffer

* test row 31, rows 0 to 30 share one driver
xcol wl31 wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ pre_n wr_en din tail_fast tail_lp out bl blb vdd 0 sram_column

* load out with a latch input
xloadp out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xloadn out_n out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* schedule, in ns
*   0-2 precharge, 2-6.5 write 0 to row 31
*   7-12 precharge bl from 0 V, 12-15.5 write 1 to row 31, 16-21 precharge blb from 0 V
*   21-31 read 1 fast, split set 21.5-23, tail at 24
*   31-53 read 1 low power, split set 31.5-33, tail at 34
*   53-56.5 write 0 to row 31, 57-62 precharge bl from 0 V
*   62-72 read 0 fast, split set 62.5-64, tail at 65
*   72-94 read 0 low power, split set 72.5-74, tail at 75
vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0
+ 21n 0 21.1n {vdd} 28.5n {vdd} 28.6n 0 31n 0 31.1n {vdd} 50.5n {vdd} 50.6n 0
+ 53n 0 53.1n {vdd} 57n {vdd} 57.1n 0 62n 0 62.1n {vdd} 69.5n {vdd} 69.6n 0
+ 72n 0 72.1n {vdd} 91.5n {vdd} 91.6n 0)
vwren wren_src 0 pwl(0 0 3n 0 3.1n {vdd} 6.5n {vdd} 6.6n 0 13n 0 13.1n {vdd} 15.5n {vdd} 15.6n 0
+ 54n 0 54.1n {vdd} 56.5n {vdd} 56.6n 0)
vdin din_src 0 pwl(0 0 12n 0 12.1n {vdd} 53n {vdd} 53.1n 0)
vfast fast_src 0 pwl(0 0 24n 0 24.1n {vdd} 28n {vdd} 28.1n 0 65n 0 65.1n {vdd} 69n {vdd} 69.1n 0)
vlp lp_src 0 pwl(0 0 34n 0 34.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 91n {vdd} 91.1n 0)
* Rows 0 to 30 start holding 0 and stay unselected, and row 31 starts
* holding 1, so the first write flips it. Writing every row at once instead
* raced the write driver against 31 cells on the extracted bitlines at 85 C
* (doc/crossings.md), which no real access does.
vwlrest wlrest_src 0 0
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
+ v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
+ v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
+ v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
+ v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
+ v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
+ v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
+ v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
+ v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
+ v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
+ v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
+ v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
+ v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
+ v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
+ v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
+ v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
+ v(xcol.xcell16.q)=0 v(xcol.xcell16.qb)={vdd}
+ v(xcol.xcell17.q)=0 v(xcol.xcell17.qb)={vdd}
+ v(xcol.xcell18.q)=0 v(xcol.xcell18.qb)={vdd}
+ v(xcol.xcell19.q)=0 v(xcol.xcell19.qb)={vdd}
+ v(xcol.xcell20.q)=0 v(xcol.xcell20.qb)={vdd}
+ v(xcol.xcell21.q)=0 v(xcol.xcell21.qb)={vdd}
+ v(xcol.xcell22.q)=0 v(xcol.xcell22.qb)={vdd}
+ v(xcol.xcell23.q)=0 v(xcol.xcell23.qb)={vdd}
+ v(xcol.xcell24.q)=0 v(xcol.xcell24.qb)={vdd}
+ v(xcol.xcell25.q)=0 v(xcol.xcell25.qb)={vdd}
+ v(xcol.xcell26.q)=0 v(xcol.xcell26.qb)={vdd}
+ v(xcol.xcell27.q)=0 v(xcol.xcell27.qb)={vdd}
+ v(xcol.xcell28.q)=0 v(xcol.xcell28.qb)={vdd}
+ v(xcol.xcell29.q)=0 v(xcol.xcell29.qb)={vdd}
+ v(xcol.xcell30.q)=0 v(xcol.xcell30.qb)={vdd}
+ v(xcol.xcell31.q)={vdd} v(xcol.xcell31.qb)=0
vwlwrite wlwrite_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 6n {vdd} 6.1n 0 12.5n 0 12.6n {vdd} 15n {vdd} 15.1n 0
+ 53.5n 0 53.6n {vdd} 56n {vdd} 56.1n 0)
vforce force_src 0 pwl(0 {vdd} 21.5n {vdd} 21.6n 0 23n 0 23.1n {vdd} 31.5n {vdd} 31.6n 0 33n 0 33.1n {vdd}
+ 62.5n {vdd} 62.6n 0 64n 0 64.1n {vdd} 72.5n {vdd} 72.6n 0 74n 0 74.1n {vdd})

* hold bl high for the reads of 1 and low for the reads of 0
vsplitbl split_bl 0 pwl(0 {vdd} 53n {vdd} 53.1n {vdd-0.1})
vsplitblb split_blb 0 pwl(0 {vdd-0.1} 53n {vdd-0.1} 53.1n {vdd})

* set a 100 mV split through kit pmos switches
* The switches open 1 ns before the tail starts, so the amplifier sees
* floating bitlines and its own kickback.
xforcebl bl force_n split_bl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforceblb blb force_n split_blb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive the column
xbpre pre_src pre_n vdd bench_buffer
xbwren wren_src wr_en vdd bench_buffer
xbdin din_src din vdd bench_buffer
xbfast fast_src tail_fast vdd bench_buffer
xblp lp_src tail_lp vdd bench_buffer
xbwlrest wlrest_src wl_rest vdd bench_buffer
xbwl31 wlwrite_src wl31 vdd bench_buffer
xbforce force_src force_n vdd bench_buffer

.save v(vdd) v(pre_n) v(wr_en) v(tail_fast) v(tail_lp) v(wl31) v(bl) v(blb) v(out)
+ v(xcol.xcell31.q) v(xcol.xcell31.qb) v(xcol.xcell30.q)

.tran 10p 94n 0 20p

.control
run
meas tran supply find v(vdd) at=1n
let half = supply/2
let near = supply-0.01

* measure precharge from 0 V, worse of three
meas tran pre_bl1 trig v(pre_n) val=$&half fall=1 from=6.9n targ v(bl) val=$&near rise=1 from=7n
meas tran pre_blb trig v(pre_n) val=$&half fall=1 from=15.9n targ v(blb) val=$&near rise=1 from=16n
meas tran pre_bl2 trig v(pre_n) val=$&half fall=1 from=56.9n targ v(bl) val=$&near rise=1 from=57n
let worse = (pre_bl1+pre_blb+abs(pre_bl1-pre_blb))/2
let precharge_ns = 1e9*(worse+pre_bl2+abs(worse-pre_bl2))/2
print precharge_ns

* measure the write, worse of the two bitlines
meas tran write_blb trig v(wr_en) val=$&half rise=1 from=12.9n targ v(blb) val=0.1 fall=1 from=13n
meas tran write_bl trig v(wr_en) val=$&half rise=1 from=53.9n targ v(bl) val=0.1 fall=1 from=54n
let write_ns = 1e9*(write_blb+write_bl+abs(write_blb-write_bl))/2
print write_ns

* time the cell flip in row 31, worse of the two writes
let flip31 = v(xcol.xcell31.q)-v(xcol.xcell31.qb)
meas tran flip_one trig v(wr_en) val=$&half rise=1 from=12.9n targ flip31 val=0 rise=1 from=13n
meas tran flip_zero trig v(wr_en) val=$&half rise=1 from=53.9n targ flip31 val=0 fall=1 from=54n
let cell_write_ns = 1e9*(flip_one+flip_zero+abs(flip_one-flip_zero))/2
print cell_write_ns

* check row 31 holds each written value and row 30 keeps its 0
meas tran q31_after_zero find v(xcol.xcell31.q) at=6.9n
meas tran q31_after_one find v(xcol.xcell31.q) at=20n
meas tran q30_after_one find v(xcol.xcell30.q) at=20n
meas tran q31_after_last find v(xcol.xcell31.q) at=61n
let write_ok = (q31_after_zero lt 0.1*supply) and (q31_after_one gt 0.9*supply) and (q30_after_one lt 0.1*supply) and (q31_after_last lt 0.1*supply)
print write_ok

* report the split when each tail starts
let split_one = 1000*(v(bl)-v(blb))
let split_zero = 1000*(v(blb)-v(bl))
meas tran split_fast_one_mv find split_one when v(tail_fast)=$&half rise=1 from=23.9n
meas tran split_lp_one_mv find split_one when v(tail_lp)=$&half rise=1 from=33.9n
meas tran split_fast_zero_mv find split_zero when v(tail_fast)=$&half rise=1 from=64.9n
meas tran split_lp_zero_mv find split_zero when v(tail_lp)=$&half rise=1 from=74.9n

* time the reads of 1, out rises
meas tran sa_fast_one trig v(tail_fast) val=$&half rise=1 from=23.9n targ v(out) val=$&half rise=1 from=24n
meas tran sa_lp_one trig v(tail_lp) val=$&half rise=1 from=33.9n targ v(out) val=$&half rise=1 from=34n

* time the reads of 0
* out must stay below half supply, or else the read of 0 counts until its last fall.
meas tran out_fast_zero_end find v(out) at=68.9n
meas tran out_lp_zero_end find v(out) at=90.9n
meas tran out_fast_zero_peak max v(out) from=65n to=68.9n
meas tran out_lp_zero_peak max v(out) from=75n to=90.9n
let sa_fast_zero = 0
let sa_lp_zero = 0
if out_fast_zero_peak gt half
  meas tran fast_zero_settle when v(out)=$&half fall=last from=65n to=68.9n
  meas tran fast_zero_start when v(tail_fast)=$&half rise=1 from=64.9n
  let sa_fast_zero = fast_zero_settle-fast_zero_start
end
if out_lp_zero_peak gt half
  meas tran lp_zero_settle when v(out)=$&half fall=last from=75n to=90.9n
  meas tran lp_zero_start when v(tail_lp)=$&half rise=1 from=74.9n
  let sa_lp_zero = lp_zero_settle-lp_zero_start
end
let sa_fast_ns = 1e9*(sa_fast_one+sa_fast_zero+abs(sa_fast_one-sa_fast_zero))/2
let sa_lp_ns = 1e9*(sa_lp_one+sa_lp_zero+abs(sa_lp_one-sa_lp_zero))/2
print sa_fast_ns sa_lp_ns

* check every read ends on the right level
meas tran out_fast_one_end find v(out) at=27.9n
meas tran out_lp_one_end find v(out) at=49.9n
let read_ok = (out_fast_one_end gt 0.9*supply) and (out_lp_one_end gt 0.9*supply) and (out_fast_zero_end lt 0.1*supply) and (out_lp_zero_end lt 0.1*supply)
print read_ok
.endc

.end

* Column read of row 31
vsupply vdd 0 {vdd}

* buffer every control through two kit inverters for real edges
.subckt bench_buffer in out vdd
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_buffer

* row 31 is read, rows 0 to 30 are held off by one driver
xcol wl31 wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ pre_n wr_en din tail_fast tail_lp out bl blb vdd 0 sram_column

* load out with a latch input
xloadp out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xloadn out_n out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* schedule, in ns
*   0-2 precharge, 2.5-4.5 write 1 to row 31, 4.6-6.5 precharge
*   7-9 read row 31, tail 0.1 ns after the wordline
*   9.2-11 precharge, 11.2-13 write 0 to row 31, 13.1-15 precharge
*   15.5-17.5 read row 31, tail 0.1 ns after the wordline
vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} 4.6n {vdd} 4.7n 0 6.5n 0 6.6n {vdd} 9.2n {vdd} 9.3n 0
+ 11n 0 11.1n {vdd} 13.1n {vdd} 13.2n 0 15n 0 15.1n {vdd})
vwren wren_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 4.4n {vdd} 4.5n 0 11.2n 0 11.3n {vdd} 12.9n {vdd} 13n 0)
vdin din_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vwl wl_src 0 pwl(0 0 2.6n 0 2.7n {vdd} 4.3n {vdd} 4.4n 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0
+ 11.3n 0 11.4n {vdd} 12.8n {vdd} 12.9n 0 15.5n 0 15.6n {vdd} 17.5n {vdd} 17.6n 0)
vfast fast_src 0 pwl(0 0 7.1n 0 7.2n {vdd} 9n {vdd} 9.1n 0 15.6n 0 15.7n {vdd} 17.5n {vdd} 17.6n 0)
vrest rest_src 0 0
vlp lp_src 0 0

* drive the column
xbpre pre_src pre_n vdd bench_buffer
xbwren wren_src wr_en vdd bench_buffer
xbdin din_src din vdd bench_buffer
xbfast fast_src tail_fast vdd bench_buffer
xblp lp_src tail_lp vdd bench_buffer
xbrest rest_src wl_rest vdd bench_buffer
xbwl wl_src wl31 vdd bench_buffer

.save v(vdd) v(pre_n) v(wl31) v(tail_fast) v(bl) v(blb) v(out)

.tran 10p 18n 0 10p

.control
run
meas tran supply find v(vdd) at=1n
let half = supply/2

* split 0.1 ns after the wordline crosses half supply, worse of the two reads
let split_one = 1000*(v(bl)-v(blb))
let split_zero = 1000*(v(blb)-v(bl))
meas tran wl_one when v(wl31)=$&half rise=1 from=6.9n
meas tran wl_zero when v(wl31)=$&half rise=1 from=15.4n
let at_one = wl_one+0.1n
let at_zero = wl_zero+0.1n
meas tran one_mv find split_one at=$&at_one
meas tran zero_mv find split_zero at=$&at_zero
let split_mv = (one_mv+zero_mv-abs(one_mv-zero_mv))/2
print one_mv zero_mv split_mv

.endc

.end

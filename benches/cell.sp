* Bit cell read current, write time, write margin and leakage

* read: q stores 0, bl held at vdd, wordline on
vdd_read vdd_read 0 {vdd}
vwl_read wl_read 0 {vdd}
vbl_read bl_read 0 {vdd}
vblb_read blb_read 0 {vdd}
xread wl_read bl_read blb_read vdd_read 0 sram_cell

* write: q stores 1 and bl is pulled low against an 80 fF bitline
vdd_write vdd_write 0 {vdd}
vwl_write wl_write 0 pwl(0 0 1n 0 1.1n {vdd})
vpre pre_n 0 pwl(0 0 0.8n 0 0.85n {vdd})
vwe write_enable 0 pwl(0 0 1n 0 1.05n {vdd})
cbl bl_write 0 80f
cblb blb_write 0 80f
* precharge as in the column, off before the write starts
xpre_bl bl_write pre_n vdd_write vdd_write sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre_blb blb_write pre_n vdd_write vdd_write sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* write driver pull-down, same size as in write_driver
xdriver bl_write write_enable 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwrite wl_write bl_write blb_write vdd_write 0 sram_cell
bflip flip 0 v=v(xwrite.q)-v(xwrite.qb)

* write margin: q stores 1, wordline on, bl swept down in dc until the cell flips
* A transient ramp reads the trip low by the cell's regeneration lag (139 mV at
* 0.2 V/ns, 262 mV at 0.01 V/ns at fs), so the sweep is static.
vdd_margin vdd_margin 0 {vdd}
vwl_margin wl_margin 0 {vdd}
vbl_margin bl_margin 0 {vdd}
vblb_margin blb_margin 0 {vdd}
xmargin wl_margin bl_margin blb_margin vdd_margin 0 sram_cell
bflip_margin flip_margin 0 v=v(xmargin.q)-v(xmargin.qb)

* standby: wordline off, both bitlines at vdd
vdd_standby vdd_standby 0 {vdd}
vwl_standby wl_standby 0 0
vbl_standby bl_standby 0 {vdd}
vblb_standby blb_standby 0 {vdd}
xstandby wl_standby bl_standby blb_standby vdd_standby 0 sram_cell

* initial states, set on the low node only
.ic v(xread.q)=0 v(xwrite.qb)=0 v(xstandby.q)=0
.nodeset v(xmargin.qb)=0

.tran 2p 6n

.control
run

* read current from the bitline into the access device
meas tran read_current avg i(vbl_read) from=0.5n to=0.9n
let iread_ua = -1e6*read_current

* wordline at half supply to the storage nodes crossing
let half = v(vdd_write)[0]/2
meas tran write_time trig v(wl_write) val=$&half rise=1 targ v(flip) val=0 fall=1
let write_ns = 1e9*write_time

* standby current from the supply and both bitlines
let standby = i(vdd_standby)+i(vbl_standby)+i(vblb_standby)
meas tran standby_current avg standby from=4n to=6n
let leak_na = -1e9*standby_current
print iread_ua write_ns leak_na

* bitline level at which the stored 1 flips
let top = v(vdd_margin)[0]
dc vbl_margin $&top 0 -1m
meas dc write_trip find v(bl_margin) when v(flip_margin)=0 fall=1
let write_margin_mv = 1000*write_trip
print write_margin_mv
.endc

.end

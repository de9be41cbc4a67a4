* Bit cell read current, write time and leakage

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
xdriver bl_write write_enable 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwrite wl_write bl_write blb_write vdd_write 0 sram_cell
bflip flip 0 v=v(xwrite.q)-v(xwrite.qb)

* standby: wordline off, both bitlines at vdd
vdd_standby vdd_standby 0 {vdd}
vwl_standby wl_standby 0 0
vbl_standby bl_standby 0 {vdd}
vblb_standby blb_standby 0 {vdd}
xstandby wl_standby bl_standby blb_standby vdd_standby 0 sram_cell

* initial states, set on the low node only
.ic v(xread.q)=0 v(xwrite.qb)=0 v(xstandby.q)=0

.tran 2p 6n

* read current from the bitline into the access device
.meas tran iread_ua avg par('-i(vbl_read)*1e6') from=0.5n to=0.9n

* wordline at half supply to the storage nodes crossing
.meas tran write_s trig v(wl_write) val='vdd/2' rise=1 targ v(flip) val=0 fall=1
.meas tran write_ns param='write_s*1e9'

* standby current from the supply and both bitlines
.meas tran leak_na avg par('-(i(vdd_standby)+i(vbl_standby)+i(vblb_standby))*1e9') from=4n to=6n

.end

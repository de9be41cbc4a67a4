* Standby leakage of the macro
.include $ROOT/cells/sram_column.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/netlists/sram_clock_tree.spice
.include $ROOT/netlists/sram_macro_critical.spice

* supplies
vmacro vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
vbitline bitline 0 {vdd}
vss vss 0 0

* macro in standby, clock stopped low and deselected
* Every input is held at a rail, so no bench buffer adds its own leakage.
xmac vss vdd vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss
+ dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdd vss sram_macro_critical

* one cell on its own supply, wordline off, bitlines precharged
xcell vss bitline bitline vdd_cell vss sram_cell

* breakdown: one copy of each block on its own supply, inputs at their standby levels
* The bitline side of the cell and the write driver's pull-downs leak from the
* bitlines, which precharge holds at vdd, so those sources count with them.
vcell_bitline cell_bl 0 {vdd}
xcell_split vss cell_bl cell_bl vdd_cell_split vss sram_cell
vcell_core vdd_cell_split 0 {vdd}
vamp vdd_amp 0 {vdd}
xamp vdd_amp vdd_amp vss vss amp_out vdd_amp vss sense_amp
vwrite vdd_write 0 {vdd}
vwrite_bitline write_bl 0 {vdd}
xwrite vss vss write_bl write_bl vdd_write vss write_driver
vdecoder vdd_decoder 0 {vdd}
xdecoder vss vss vss vss vss vss vdd_decoder
+ dwl31 dwl30 dwl29 dwl28 dwl27 dwl26 dwl25 dwl24 dwl23 dwl22 dwl21 dwl20 dwl19 dwl18 dwl17 dwl16
+ dwl15 dwl14 dwl13 dwl12 dwl11 dwl10 dwl9 dwl8 dwl7 dwl6 dwl5 dwl4 dwl3 dwl2 dwl1 dwl0 vdd_decoder vss row_decoder
vtiming vdd_timing 0 {vdd}
xdelay vss vss vss td0 tdse vdd_timing vss delay_line
xsense vss vss vss ttail_fast ttail_lp tdlat tcut_n vdd_timing vss sense_enable
xreplica vss twl_replica vdd_timing vss wordline_replica
vcontrol vdd_control 0 {vdd}
xcore vss vdd_control vss vss vss vss vss vss vss vss vss vss vss vss
+ caddr4 caddr3 caddr2 caddr1 caddr0 crow_en cpre_n cwr_en cfast_en clp_en clatch_en ccapture vdd_control vss sram_ctrl_core
vdata vdd_data 0 {vdd}
xbit vss vdd_data vss vss vss vss bdin_q bdout vdd_data vss sram_data_bit
vdrivers vdd_drivers 0 {vdd}
xdrv_pre vss vss vss vdd_drivers vdd_drivers dpre sky130_fd_sc_hd__buf_16
xdrv_wr vss vss vss vdd_drivers vdd_drivers dwr sky130_fd_sc_hd__buf_16
xdrv_latch vss vss vss vdd_drivers vdd_drivers dlatch sky130_fd_sc_hd__buf_8
xdrv_row vss vss vss vdd_drivers vdd_drivers drow sky130_fd_sc_hd__buf_4
vclock_tree vdd_clock_tree 0 {vdd}
xtree vss dgates vdd_clock_tree vss sram_clock_tree

.control
set num_threads=1
* The macro's current has settled by 30 ns: at ff and 85 C its average over
* 30-45, 40-60, 60-90 and 90-120 ns agrees within 0.01% (doc/convergence.md),
* so the run stops at 45 ns and averages over its last 15 ns.
tran 0.1n 45n
meas tran macro_a avg i(vmacro) from=30n to=45n
meas tran cell_a avg i(vcell) from=30n to=45n
* The critical-path netlist holds 63 whole cells and the access devices of the
* other 961 as lumped loads, so only those cells' own inverters are added here.
let cell_na = -cell_a * 1e9
let standby_ua = (-macro_a - 961 * cell_a) * 1e6
let macro_ua = -macro_a * 1e6
echo "cell_na = $&cell_na"
echo "macro_ua = $&macro_ua"
echo "standby_ua = $&standby_ua"

* breakdown, in uA for the whole macro
foreach source vcell_bitline vcell_core vamp vwrite vwrite_bitline vdecoder vtiming vcontrol vdata vdrivers vclock_tree
  meas tran i_$source avg i($source) from=30n to=45n
end
let cells_ua = -(i_vcell_bitline + i_vcell_core) * 1024e6
let amplifiers_ua = -i_vamp * 32e6
let write_drivers_ua = -(i_vwrite + i_vwrite_bitline) * 32e6
let decoder_ua = -i_vdecoder * 1e6
let timing_ua = -i_vtiming * 1e6
let control_ua = -(i_vcontrol + 32 * i_vdata) * 1e6
let drivers_ua = -i_vdrivers * 1e6
let clock_tree_ua = -i_vclock_tree * 1e6
let breakdown_ua = cells_ua + amplifiers_ua + write_drivers_ua + decoder_ua + timing_ua + control_ua + drivers_ua + clock_tree_ua
echo "cells_ua = $&cells_ua"
echo "amplifiers_ua = $&amplifiers_ua"
echo "write_drivers_ua = $&write_drivers_ua"
echo "decoder_ua = $&decoder_ua"
echo "timing_ua = $&timing_ua"
echo "control_ua = $&control_ua"
echo "drivers_ua = $&drivers_ua"
echo "clock_tree_ua = $&clock_tree_ua"
echo "breakdown_ua = $&breakdown_ua"
.endc
.end

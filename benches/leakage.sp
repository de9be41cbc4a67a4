* Standby leakage of the macro
.include $ROOT/cells/sram_column.spice
.include $ROOT/cells/row_decoder.spice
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

.control
set num_threads=1
tran 0.1n 200n
meas tran macro_a avg i(vmacro) from=150n to=200n
meas tran cell_a avg i(vcell) from=150n to=200n
* The critical-path netlist holds 63 whole cells and the access devices of the
* other 961 as lumped loads, so only those cells' own inverters are added here.
let cell_na = -cell_a * 1e9
let standby_ua = (-macro_a - 961 * cell_a) * 1e6
let macro_ua = -macro_a * 1e6
echo "cell_na = $&cell_na"
echo "macro_ua = $&macro_ua"
echo "standby_ua = $&standby_ua"
.endc
.end

* Sense amplifier offset through the column ports
.include $ROOT/cells/sram_column.spice

vsupply vdd 0 {vdd}

* hold rows, write driver and precharge off
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 0 tail_fast tail_lp out bl blb vdd 0 sram_column

* load out with a latch input
xloadp out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xloadn out_n out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* schedule
* Each mode sweeps blb up and back down over +-150 mV around bl, then holds a
* check a 100 mV split each way for 100 ns. The sweeps take 0.75 us (fast) and
* 1.5 us (low power) a direction. Against sweeps twice as long, each
* direction's crossing moved by about 1 mV (fast) and 2 mV (low power), the
* amplifier's lag, which cancels in their mean: each sample's offset moved by
* at most 0.08 mV (fast) and 0.27 mV (low power) at tt and ss (doc/convergence.md).
*   fast: up 10-760 ns, down 760-1510 ns, splits 1510-1710 ns
*   low power: up 1730-3230 ns, down 3230-4730 ns, splits 4730-4930 ns

* enable one tail at a time
vfast fast_src 0 pwl(0 0 1n 0 1.1n {vdd} 1710n {vdd} 1710.1n 0)
vlp lp_src 0 pwl(0 0 1710n 0 1710.1n {vdd})
rfast fast_src tail_fast 1k
rlp lp_src tail_lp 1k

* force the bitlines through 2 kohm
vbl bl_src 0 pwl(0 {vdd} 1610n {vdd} 1611n {vdd-0.1} 1710n {vdd-0.1} 1711n {vdd}
+ 4830n {vdd} 4831n {vdd-0.1})
vblb blb_src 0 pwl(0 {vdd-0.15} 10n {vdd-0.15} 760n {vdd+0.15} 1510n {vdd-0.15}
+ 1511n {vdd-0.1} 1610n {vdd-0.1} 1611n {vdd} 1710n {vdd} 1711n {vdd-0.15}
+ 1730n {vdd-0.15} 3230n {vdd+0.15} 4730n {vdd-0.15} 4731n {vdd-0.1}
+ 4830n {vdd-0.1} 4831n {vdd})
rbl bl_src bl 2k
rblb blb_src blb 2k

* copy the input pair's terminal voltages onto replicas for vdsat
* The replicas draw their own mismatch, which moves vdsat by a few mV at most.
erbl_d rbl_d 0 xcol.xsa.out1 0 1
erblb_d rblb_d 0 xcol.xsa.mirror 0 1
ers rs 0 xcol.xsa.tail 0 1
xrepbl rbl_d bl rs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepblb rblb_d blb rs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* take half supply for the crossings
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(half) v(bl) v(blb) v(out) v(xcol.xsa.out1) v(xcol.xsa.mirror) v(xcol.xsa.tail)
+ @m.xrepbl.msky130_fd_pr__nfet_01v8[vdsat] @m.xrepblb.msky130_fd_pr__nfet_01v8[vdsat]

* A 4 ns maximum step: halved to 2 ns, it moved no sample's offset by more than
* 0.05 mV at tt or ss (doc/convergence.md)
.tran 0.5n 4930n 0 4n

.control
run

* measure the offset, fast tail
let split = 1000*(v(bl)-v(blb))
meas tran offset_up_mv find split when v(out)=v(half) fall=1 from=10n to=760n
meas tran offset_down_mv find split when v(out)=v(half) rise=1 from=760n to=1510n
let offset_mv = (offset_up_mv+offset_down_mv)/2
print offset_mv

* measure the input pair's margin at balance, fast tail
let mbl = 1000*(v(xcol.xsa.out1)-v(xcol.xsa.tail)-@m.xrepbl.msky130_fd_pr__nfet_01v8[vdsat])
let mblb = 1000*(v(xcol.xsa.mirror)-v(xcol.xsa.tail)-@m.xrepblb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_bl_mv find mbl when v(out)=v(half) fall=1 from=10n to=760n
meas tran margin_blb_mv find mblb when v(out)=v(half) fall=1 from=10n to=760n
let pair_margin_mv = (margin_bl_mv+margin_blb_mv-abs(margin_bl_mv-margin_blb_mv))/2
print pair_margin_mv

* measure the offset, low-power tail
meas tran offset_lp_up_mv find split when v(out)=v(half) fall=1 from=1730n to=3230n
meas tran offset_lp_down_mv find split when v(out)=v(half) rise=1 from=3230n to=4730n
let offset_lp_mv = (offset_lp_up_mv+offset_lp_down_mv)/2
print offset_lp_mv

* check a 100 mV split each way
meas tran supply find v(vdd) at=5n
meas tran out_fast_one find v(out) at=1605n
meas tran out_fast_zero find v(out) at=1705n
meas tran out_lp_one find v(out) at=4825n
meas tran out_lp_zero find v(out) at=4925n
let split100_fast_ok = (out_fast_one gt 0.9*supply) and (out_fast_zero lt 0.1*supply)
let split100_lp_ok = (out_lp_one gt 0.9*supply) and (out_lp_zero lt 0.1*supply)
print split100_fast_ok split100_lp_ok
.endc

.end

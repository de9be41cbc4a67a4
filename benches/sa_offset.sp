* Sense amplifier offset through the column ports
.include $ROOT/cells/sram_column.spice

vsupply vdd 0 {vdd}

* hold rows, write driver and precharge off
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 0 tail_fast tail_lp out bl blb vdd 0 sram_column

* load out with a latch input
xloadp out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xloadn out_n out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* enable one tail at a time, fast first
vfast fast_src 0 dc {vdd}
vlp lp_src 0 dc 0
rfast fast_src tail_fast 1k
rlp lp_src tail_lp 1k

* force the bitlines through 2 kohm, blb below bl by the split
* The operating points take the split from its dc value. Each transient holds
* a 100 mV split for 5 ns and then reverses it, as in a read of the other value.
vbl bl_src 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 6n {vdd-0.1})
vsplit bl_src blb_src dc 0 pwl(0 0.1 5n 0.1 6n -0.1)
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

.control
* The offset is the split at which out crosses half supply, bisected over
* +-150 mV to 0.3 uV by operating points. The ramps that this replaces lagged
* by 1 to 3 mV a direction; slower ramps converge on the bisection, and sweeps
* both ways show no hysteresis (doc/convergence.md).

* keep the loop's vectors in the constant plot
* A vector made after an analysis lives in that analysis's plot and is lost
* at the next one, so every vector the loops carry is made here first.
let supply = 0
let below_end = 0
let above_end = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let above = 0

* bisect the split, fast tail
alter vsplit dc = -0.15
op
let supply = v(vdd)
let below_end = v(out) - v(half)
alter vsplit dc = 0.15
op
let above_end = v(out) - v(half)
let low = -0.15
let high = 0.15
let step = 0
while step < 20
  let middle = (low + high)/2
  alter vsplit dc = $&middle
  op
  let above = v(out) - v(half)
  if above > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 1000*(v(bl)-v(blb))
if (below_end < 0) and (above_end > 0)
  print offset_mv
else
  echo "error: out does not cross half supply between splits of -150 and 150 mV"
end

* take the input pair's margin at balance, fast tail
let margin_bl_mv = 1000*(v(xcol.xsa.out1)-v(xcol.xsa.tail)-@m.xrepbl.msky130_fd_pr__nfet_01v8[vdsat])
let margin_blb_mv = 1000*(v(xcol.xsa.mirror)-v(xcol.xsa.tail)-@m.xrepblb.msky130_fd_pr__nfet_01v8[vdsat])
let pair_margin_mv = (margin_bl_mv+margin_blb_mv-abs(margin_bl_mv-margin_blb_mv))/2
print margin_bl_mv margin_blb_mv pair_margin_mv

* reverse a 100 mV split, fast tail
* A 4 ns maximum step, as the ramps had: halved, it moved no level by 1 mV
tran 0.5n 100n 0 4n
meas tran out_fast_one find v(out) at=4n
meas tran out_fast_zero find v(out) at=100n
let split100_fast_ok = (out_fast_one gt 0.9*supply) and (out_fast_zero lt 0.1*supply)
print split100_fast_ok

* bisect the split, low-power tail
alter vfast dc = 0
alter vlp dc = $&supply
alter vsplit dc = -0.15
op
let below_end = v(out) - v(half)
alter vsplit dc = 0.15
op
let above_end = v(out) - v(half)
let low = -0.15
let high = 0.15
let step = 0
while step < 20
  let middle = (low + high)/2
  alter vsplit dc = $&middle
  op
  let above = v(out) - v(half)
  if above > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_lp_mv = 1000*(v(bl)-v(blb))
if (below_end < 0) and (above_end > 0)
  print offset_lp_mv
else
  echo "error: out does not cross half supply between splits of -150 and 150 mV"
end

* reverse a 100 mV split, low-power tail
tran 0.5n 100n 0 4n
meas tran out_lp_one find v(out) at=4n
meas tran out_lp_zero find v(out) at=100n
let split100_lp_ok = (out_lp_one gt 0.9*supply) and (out_lp_zero lt 0.1*supply)
print split100_lp_ok
.endc

.end

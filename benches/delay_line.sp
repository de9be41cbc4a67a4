* Delay line timing and energy

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcore core 0 {vdd}
vdrive drive 0 {vdd}

* clocks with 100 ps ramps, 10 ns cycle: 6 ns high (fast), 4 ns high (late-tap check)
* and a 26 ns cycle with 20 ns high for the low-power latch delay
vfast fast_in 0 pulse(0 {vdd} 1n 100p 100p 5.9n 10n)
vshort short_in 0 pulse(0 {vdd} 1n 100p 100p 3.9n 10n)
vlong long_in 0 pulse(0 {vdd} 1n 100p 100p 19.9n 26n)

* clock buffer, one per instance
.subckt clock_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends clock_buffer

xbf0 fast_in clkf0 drive vss clock_buffer
xbf1 fast_in clkf1 vdd vss clock_buffer
xbf2 fast_in clkf2 vdd vss clock_buffer
xbf3 fast_in clkf3 vdd vss clock_buffer
xbl0 long_in clkl0 vdd vss clock_buffer
xbs3 short_in clks3 vdd vss clock_buffer
xbt3 short_in clkt3 vdd vss clock_buffer

* fast mode, trim codes 0 to 3; code 0 has its own supply for the energy figure
xf0 clkf0 vss vss vdd d0f0 dsef0 dlatf0 core vss delay_line
xf1 clkf1 vss vdd vdd d0f1 dsef1 dlatf1 vdd vss delay_line
xf2 clkf2 vdd vss vdd d0f2 dsef2 dlatf2 vdd vss delay_line
xf3 clkf3 vdd vdd vdd d0f3 dsef3 dlatf3 vdd vss delay_line

* low-power mode, code 0
xl0 clkl0 vss vss vss d0l0 dsel0 dlatl0 vdd vss delay_line

* latest code with a 4 ns high phase, both modes
xs3 clks3 vdd vdd vdd d0s3 dses3 dlats3 vdd vss delay_line
xt3 clkt3 vdd vdd vss d0t3 dset3 dlatt3 vdd vss delay_line

* tap loads
cd0f0 d0f0 vss 20f
cdsef0 dsef0 vss 20f
cdlatf0 dlatf0 vss 20f
cd0f1 d0f1 vss 20f
cdsef1 dsef1 vss 20f
cdlatf1 dlatf1 vss 20f
cd0f2 d0f2 vss 20f
cdsef2 dsef2 vss 20f
cdlatf2 dlatf2 vss 20f
cd0f3 d0f3 vss 20f
cdsef3 dsef3 vss 20f
cdlatf3 dlatf3 vss 20f
cd0l0 d0l0 vss 20f
cdsel0 dsel0 vss 20f
cdlatl0 dlatl0 vss 20f
cd0s3 d0s3 vss 20f
cdses3 dses3 vss 20f
cdlats3 dlats3 vss 20f
cd0t3 d0t3 vss 20f
cdset3 dset3 vss 20f
cdlatt3 dlatt3 vss 20f

.tran 5p 22.5n

.control
save clkf0 clkf1 clkf2 clkf3 clkl0 clks3 clkt3 d0f0 dsef0 dlatf0 d0f1 dsef1 dlatf1 d0f2 dsef2 dlatf2 d0f3 dsef3 dlatf3 d0l0 dsel0 dlatl0 d0s3 dses3 dlats3 d0t3 dset3 dlatt3 core drive vcore#branch vdrive#branch
echo "delay_line: transient"
run
let half = v(core)[0]/2
echo "delay_line: rising edges"

* rising edges, fast mode
meas tran d0 trig v(clkf0) val=$&half rise=1 targ v(d0f0) val=$&half rise=1
meas tran dse0 trig v(clkf0) val=$&half rise=1 targ v(dsef0) val=$&half rise=1
meas tran dse1 trig v(clkf1) val=$&half rise=1 targ v(dsef1) val=$&half rise=1
meas tran dse2 trig v(clkf2) val=$&half rise=1 targ v(dsef2) val=$&half rise=1
meas tran dse3 trig v(clkf3) val=$&half rise=1 targ v(dsef3) val=$&half rise=1
meas tran dlatf trig v(dsef0) val=$&half rise=1 targ v(dlatf0) val=$&half rise=1

* latch delay, low-power mode
meas tran dlatl trig v(dsel0) val=$&half rise=1 targ v(dlatl0) val=$&half rise=1

* falling edges
meas tran f1 trig v(clkf0) val=$&half fall=1 targ v(d0f0) val=$&half fall=1
meas tran f2 trig v(clkf0) val=$&half fall=1 targ v(dsef0) val=$&half fall=1
meas tran f3 trig v(clkf0) val=$&half fall=1 targ v(dlatf0) val=$&half fall=1
meas tran f4 trig v(clkf1) val=$&half fall=1 targ v(dsef1) val=$&half fall=1
meas tran f5 trig v(clkf1) val=$&half fall=1 targ v(dlatf1) val=$&half fall=1
meas tran f6 trig v(clkf2) val=$&half fall=1 targ v(dsef2) val=$&half fall=1
meas tran f7 trig v(clkf2) val=$&half fall=1 targ v(dlatf2) val=$&half fall=1
meas tran f8 trig v(clkf3) val=$&half fall=1 targ v(dsef3) val=$&half fall=1
meas tran f9 trig v(clkf3) val=$&half fall=1 targ v(dlatf3) val=$&half fall=1
meas tran f10 trig v(clkl0) val=$&half fall=1 targ v(d0l0) val=$&half fall=1
meas tran f11 trig v(clkl0) val=$&half fall=1 targ v(dsel0) val=$&half fall=1
meas tran f12 trig v(clkl0) val=$&half fall=1 targ v(dlatl0) val=$&half fall=1
let fall = vecmax(f1)
foreach k 2 3 4 5 6 7 8 9 10 11 12
  let fall = max(fall, f$k)
end

* energy of code 0 and its clock driver over the second cycle
meas tran t1 when v(clkf0)=$&half rise=2
meas tran t2 when v(clkf0)=$&half rise=3
echo "delay_line: energy"
meas tran qcore integ vcore#branch from=$&t1 to=$&t2
meas tran qdrive integ vdrive#branch from=$&t1 to=$&t2
let energy = -(qcore + qdrive)*v(core)[0]

* residual taps after a 4 ns high phase, from the next clk rise until that cycle's d0 rises
meas tran ts when v(clks3)=$&half rise=2
meas tran te when v(d0s3)=$&half rise=2
meas tran l1 max v(dses3) from=$&ts to=$&te
meas tran l2 max v(dlats3) from=$&ts to=$&te
meas tran l3 max v(dset3) from=$&ts to=$&te
meas tran l4 max v(dlatt3) from=$&ts to=$&te
let late = max(max(l1, l2), max(l3, l4))

let d0_ns = d0*1e9
let dse0_ns = dse0*1e9
let dse1_ns = dse1*1e9
let dse2_ns = dse2*1e9
let dse3_ns = dse3*1e9
let dlat_fast_ns = dlatf*1e9
let dlat_lp_ns = dlatl*1e9
let fall_ns = fall*1e9
let energy_pj = energy*1e12
let late_tap_v = late
print d0_ns dse0_ns dse1_ns dse2_ns dse3_ns dlat_fast_ns dlat_lp_ns fall_ns energy_pj late_tap_v
.endc

.end

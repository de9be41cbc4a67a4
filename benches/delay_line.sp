* Delay line timing and energy

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcore core 0 {vdd}
vdrive drive 0 {vdd}

* clocks with 100 ps ramps, 10 ns cycle: 6 ns high, and 4 ns high for the late-tap check
vfast fast_in 0 pulse(0 {vdd} 1n 100p 100p 5.9n 10n)
vshort short_in 0 pulse(0 {vdd} 1n 100p 100p 3.9n 10n)

* clock buffer, one per instance
.subckt clock_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends clock_buffer

xb0 fast_in clk0 drive vss clock_buffer
xb1 fast_in clk1 vdd vss clock_buffer
xb2 fast_in clk2 vdd vss clock_buffer
xb3 fast_in clk3 vdd vss clock_buffer
xbs short_in clks vdd vss clock_buffer

* trim codes 0 to 3; code 0 has its own supply for the energy figure
xc0 clk0 vss vss d00 dse0 core vss delay_line
xc1 clk1 vss vdd d01 dse1 vdd vss delay_line
xc2 clk2 vdd vss d02 dse2 vdd vss delay_line
xc3 clk3 vdd vdd d03 dse3 vdd vss delay_line

* latest code with a 4 ns high phase
xs3 clks vdd vdd d0s dses vdd vss delay_line

* tap loads: d0 feeds three logic inputs, dse the tail drivers
cd00 d00 vss 20f
cdse0 dse0 vss 20f
cd01 d01 vss 20f
cdse1 dse1 vss 20f
cd02 d02 vss 20f
cdse2 dse2 vss 20f
cd03 d03 vss 20f
cdse3 dse3 vss 20f
cd0s d0s vss 20f
cdses dses vss 20f

.tran 5p 22.5n

.control
save xc0.s4 xc0.s12 xc0.s13 clk0 clk1 clk2 clk3 clks d00 dse0 d01 dse1 d02 dse2 d03 dse3 d0s dses core drive vcore#branch vdrive#branch
echo "delay_line: transient"
run
let half = v(core)[0]/2
echo "delay_line: rising edges"

* rising edges
meas tran d0 trig v(clk0) val=$&half rise=1 targ v(d00) val=$&half rise=1
meas tran t0 trig v(clk0) val=$&half rise=1 targ v(dse0) val=$&half rise=1
meas tran t1 trig v(clk1) val=$&half rise=1 targ v(dse1) val=$&half rise=1
meas tran t2 trig v(clk2) val=$&half rise=1 targ v(dse2) val=$&half rise=1
meas tran t3 trig v(clk3) val=$&half rise=1 targ v(dse3) val=$&half rise=1

* tracking stage against the plain stage after it
meas tran track trig v(xc0.s4) val=$&half rise=1 targ v(xc0.s12) val=$&half rise=1
meas tran plain trig v(xc0.s12) val=$&half rise=1 targ v(xc0.s13) val=$&half rise=1

* falling edges
meas tran f1 trig v(clk0) val=$&half fall=1 targ v(d00) val=$&half fall=1
meas tran f2 trig v(clk0) val=$&half fall=1 targ v(dse0) val=$&half fall=1
meas tran f3 trig v(clk3) val=$&half fall=1 targ v(dse3) val=$&half fall=1
let fall = max(max(f1, f2), f3)

* energy of code 0 and its clock driver over the second cycle
meas tran c1 when v(clk0)=$&half rise=2
meas tran c2 when v(clk0)=$&half rise=3
echo "delay_line: energy"
meas tran qcore integ vcore#branch from=$&c1 to=$&c2
meas tran qdrive integ vdrive#branch from=$&c1 to=$&c2
let energy = -(qcore + qdrive)*v(core)[0]

* residual dse after a 4 ns high phase, from the next clk rise until that cycle's d0 rises
meas tran ts when v(clks)=$&half rise=2
meas tran te when v(d0s)=$&half rise=2
meas tran late max v(dses) from=$&ts to=$&te

let d0_ns = d0*1e9
let dse0_ns = t0*1e9
let dse1_ns = t1*1e9
let dse2_ns = t2*1e9
let dse3_ns = t3*1e9
let step_min_ps = min(min(t1-t0, t2-t1), t3-t2)*1e12
let step_max_ps = max(max(t1-t0, t2-t1), t3-t2)*1e12
let track_ps = track*1e12
let plain_ps = plain*1e12
let fall_ns = fall*1e9
let energy_pj = energy*1e12
let late_tap_v = late
print d0_ns track_ps plain_ps dse0_ns dse1_ns dse2_ns dse3_ns step_min_ps step_max_ps fall_ns energy_pj late_tap_v
.endc

.end

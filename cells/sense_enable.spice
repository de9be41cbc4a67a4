* Sense enable and latch timing replica
.subckt sense_enable dse fast_en lp_en tail_fast tail_lp dlat cut_n vdd vss

* fast tail driver
* dse sits on the nfet next to the output, so the static enable keeps the
* stack's middle node discharged and only the output moves when dse rises.
* Each tail carries 32 columns of drawn wiring (9.6 fF each), 32 amplifiers'
* and the replica's gates and the row bus, about 0.5 pF at the far end.
xfnd1 fast_n dse fast_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xfnd2 pulls the 42 um output gate down, and keeps dse's load near what it was
xfnd2 fast_stack fast_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ static enable, twice xfnd1 to take the stack's resistance off dse's edge at no cost to dse
xfnu1 fast_n dse vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turns the tail off when dse falls, for the 42 um output gate; wider would load dse more
xfnu2 fast_n fast_on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xfnu1
xfp tail_fast_drive fast_n vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ five times the 6 um that drove 0.13 pF, for about 0.5 pF behind 116 ohm of bus; wider gains little, as the bus's RC remains
xfn tail_fast_drive fast_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as strong as xfp, releases the tail as fast as it was set

* low-power tail driver, sized as the fast one
xlnd1 lp_n dse lp_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfnd1
xlnd2 lp_stack lp_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xfnd2
xlnu1 lp_n dse vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xfnu1
xlnu2 lp_n lp_on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xfnu2
xlp tail_lp_drive lp_n vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xfp
xln tail_lp_drive lp_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xfn

* read-done latch
* The replica's resolution (dlat) sets done after a delay that sets the
* output latches' open time; dse's fall clears it, after the clock's. done
* first ends dlat, which closes the output latches through the control
* logic, and then takes the static enables off the tail drivers, so the
* amplifiers reset only once dout is held. Without it the tails stay on to the
* clock's fall: 15 ns more of the low-power tail, and 32 output stages drawing
* through the trip while out1 drifts.
xsd1 set_d1 dlat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ delay chain from dlat, minimum devices
xsd1n set_d1 dlat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd2 set_d2 set_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd2n set_d2 set_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd3 set_n set_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd3n set_n set_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcsd1 vss set_d1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.5 as=0.5 pd=4.4 ps=4.4 $ gate load, about 40 fF; with xcsd2 it holds latch_en open at least 0.6 ns at every corner, the output latch's minimum pulse and setup at ss and 100 C with margin
xcsd2 vss set_d2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.5 as=0.5 pd=4.4 ps=4.4 $ as xcsd1
* cross-coupled nands: done = nand(set_n, done_n), done_n = nand(dse, done)
xdqp1 done set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sets done
xdqp2 done done_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds done
xdqn1 done set_n done_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdqn2 done_stack done_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdbp1 done_n dse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears the latch while dse is low; minimum, as dse's load sets the tail's time
xdbp2 done_n done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdbn1 done_n done done_n_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ done_n falls once done is set
xdbn2 done_n_stack dse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, as xdbp1
* tails off: tails_on falls two stages after done_n, as dlat does, and the
* enable nand, its inverter and the tail driver's nand follow, so the tails
* turn off after the output latches have closed (output_held rows)
xtod1 off_d1 done_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ delay after done, so the output latches close first
xtod1n off_d1 done_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtod2 tails_on off_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the two enable nands
xtod2n tails_on off_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xctod1 vss off_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, about 0.1 ns more at tt, so the output latches close before the tails turn off
* fast_on = fast_en and tails_on; lp_on likewise
xfap1 fast_on_n fast_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand of the static enable and tails_on
xfap2 fast_on_n tails_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfan1 fast_on_n tails_on fast_on_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfan2 fast_on_stack fast_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfaip fast_on fast_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives xfnd2 and xfnu2, 11 um of gate
xfain fast_on fast_on_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strong as the pfet: its fall ends the tail
xlap1 lp_on_n lp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xfap1
xlap2 lp_on_n tails_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlan1 lp_on_n tails_on lp_on_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlan2 lp_on_stack lp_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlaip lp_on lp_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xfaip
xlain lp_on lp_on_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xfain

* wordline cut of a read
* cut_n falls as soon as either tail driver's nand turns its tail on, and the
* row decoder's group enables end the read's wordline from it. The drivers'
* nands are low only in a read, so a write keeps its wordline.
xcutp1 cut fast_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one falling input lifts cut, small beside the 42 um gate load on fast_n
xcutp2 cut lp_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xcutp1
xcutn1 cut fast_n cut_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ resets cut when both tails are off
xcutn2 cut_stack lp_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xcutn1
xcutop cut_n cut vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores cut_n after the read
xcuton cut_n cut vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the falling edge that ends the wordline: four 3.36 um nfets, four 2.1 um pfets and 20 um of wire
ccutwire cut_n vss 3f

* tail buses along the 32 columns, estimate
* The ports are the far end of the bus, where the replica sits beside the
* last amplifier. Until the row is drawn, each bus is 32 pitches of the drawn
* column's met1 wordline strap (3.61 ohm and 1.87 fF a pitch, in
* layout/column_wiring.tsv). The columns' own tail wiring is in the macro
* netlists.
cfastnear tail_fast_drive vss 29.9f
rfastwire tail_fast_drive tail_fast 115.6
cfastfar tail_fast vss 29.9f
clpnear tail_lp_drive vss 29.9f
rlpwire tail_lp_drive tail_lp 115.6
clpfar tail_lp vss 29.9f

* replica amplifier
* Every device of sense_amp appears twice, which halves the offset variance
* at the same speed, and both inputs sit at vdd like precharged bitlines.
* The blb side has half the input width, so the replica reads as a 1 with
* an imbalance of 37 to 78 mV over corners and modes, at least 7.8 sigma of
* its own offset (sigma 4.4 to 5.1 mV).
xrinbl1 rep_out1 vdd rep_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sense_amp
xrinbl2 rep_out1 vdd rep_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sense_amp
xrinblb1 rep_mirror vdd rep_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half width sets the imbalance
xrinblb2 rep_mirror vdd rep_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half width sets the imbalance
xrmrd1 rep_mirror rep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as sense_amp
xrmrd2 rep_mirror rep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as sense_amp
xrmro1 rep_out1 rep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as sense_amp
xrmro2 rep_out1 rep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as sense_amp

* replica tails, two copies of each amplifier branch
xrtf1 rep_tail tail_fast rep_fast_limit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrtfl1 rep_fast_limit1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrtf2 rep_tail tail_fast rep_fast_limit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrtfl2 rep_fast_limit2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrtl1 rep_tail tail_lp rep_lp_limit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrtll1 rep_lp_limit1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrtl2 rep_tail tail_lp rep_lp_limit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrtll2 rep_lp_limit2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp

* replica idle reset
xrrof1 rep_reset_out1 tail_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrrol1 rep_out1 tail_lp rep_reset_out1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrrof2 rep_reset_out1 tail_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrrol2 rep_out1 tail_lp rep_reset_out1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrrmf1 rep_reset_mirror tail_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrrml1 rep_mirror tail_lp rep_reset_mirror vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrrmf2 rep_reset_mirror tail_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xrrml2 rep_mirror tail_lp rep_reset_mirror vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp

* slow the replica's first stage
* The narrow blb side also takes less of the charge that the tail draws when
* it turns on, which gives the replica a head start over a real amplifier
* after a long idle (fast and hot, low-power mode). This gate load on rep_out1 takes it back.
xrcap vss rep_out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 fF, +90 ps at ff and +0.1 ns fast, +0.7 ns low power at ss

* wiring of a drawn amplifier
* The column's extraction puts 12.1 fF on out1, 11.5 fF on mirror and 8.5 fF
* on out of each amplifier. Without it the replica led the drawn amplifiers
* by up to 0.2 ns. Twice these, for the doubled replica, cost 0.6 ns of access
* at tt for no need. Take them out once this block is drawn and extracted.
crwout1 rep_out1 vss 12f
crwmirror rep_mirror vss 11.5f
crwout rep_out vss 8.5f

* replica output inverter
xrop1 rep_out rep_out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sense_amp
xrop2 rep_out rep_out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sense_amp
xron1 rep_out rep_out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp
xron2 rep_out rep_out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as sense_amp

* gate the replica with dse
* rep_out sits next to the output as the late input. dse releases dlat at
* once, without waiting for the replica's slow idle reset.
xdnd1 dlat_n rep_out dlat_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ with xdnu1, twice the load of a latch D pin, as on two amplifiers
xdnd2 dlat_stack dse dlat_stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ kept at its old width, as dse's load sets the tail's time; dlat comes a few ps later
xdnd3 dlat_stack2 done_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ static high until the read is done, wide so the third device costs little
xdnu3 dlat_n done_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ done ends dlat, which closes the output latches
xdnu1 dlat_n rep_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ with xdnd1, twice the load of a latch D pin
xdnu2 dlat_n dse vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ fast release of dlat
xdp dlat dlat_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one logic input and a short wire
xdn dlat dlat_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one logic input and a short wire
.ends sense_enable

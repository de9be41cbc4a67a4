* Current-mirror sense amplifier
.subckt sense_amp bl blb tail_fast tail_lp out vdd vss

* input pair, out1 on the bl side
xinbl out1 bl tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 for offset, weak inversion keeps the tail high
xinblb mirror blb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinbl

* mirror, diode on the blb side
xmrd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the pair's headroom, 4 um2 gives the threshold sigma of a 1.2 um2 pfet_01v8
xmro out1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmrd

* tail branches, switch above a current-setting device
* The long devices keep their gates at vdd, because a long device switched at
* its gate pumps the floating tail far above vdd through its channel charge.
xtf tail tail_fast fast_limit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, small so its charge stays off the tail
xtfl fast_limit vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 30 uA at tt
xtl tail tail_lp lp_limit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtll lp_limit vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 3 uA at tt, L=20 fails the model's parameter check at ss

* idle reset, out1 and mirror to vdd while both tails are off
xrof reset_out1 tail_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, restores out1 within the precharge phase
xrol out1 tail_lp reset_out1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrmf reset_mirror tail_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same load on mirror as on out1
xrml mirror tail_lp reset_mirror vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter, trip near vdd minus the mirror Vsg
xop out out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt like the mirror so the trip tracks the balance, wide so the nmos can stay short
xon out out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, sets the trip between the balance levels of the two modes
.ends sense_amp

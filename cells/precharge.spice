* Bitline precharge
.subckt precharge pre_n bl blb vdd

* pull-ups
xpbl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores 80 fF within 2 ns at ss, no wider because its gate charge kicks the bitline above vdd
xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the bl side

* equaliser
xpeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ only shares charge after a write
.ends precharge

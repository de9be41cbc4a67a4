* Replica wordline
* A quarter-scale copy of row 31's path from the group driver on (the group
* enable's nand stays full size for row_en's load): every device width and
* capacitance a quarter, the strap's resistance four times,
* so each stage's delay and the strap's RC stay those of a real wordline
* while the copy draws a quarter of the charge every cycle. The full-size
* copy drew about 0.9 pJ a cycle at tt, in every read and write.
.subckt wordline_replica row_en wl_replica vdd vss

* group enable copy, the row decoder's NAND3 with the group and cut_n inputs
* tied on, full size so row_en sees its old load and eb the real one's
xen0 eb row_en e_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as the row decoder's group enable
xen1 e_1 vdd e_2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ as xe0n1, the group input
xen2 e_2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ as xe0n2, the cut_n input
xep0 eb row_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xep1 eb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ held off, drain load only
xep2 eb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as xe0p2, held off; its drain slows eb's rise, and so the replica's fall, as on a real row
* the group driver's gates at full size, so the nand sees its old load
xebn vss eb vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0 as=0 pd=0 ps=0 $ three quarters of xfn, gate only
xebp vdd eb vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0 as=0 pd=0 ps=0 $ three quarters of xfp, gate only
xfp e eb vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.363 as=0.363 pd=3.08 ps=3.08 $ a quarter of the group driver
xfn e eb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=2.16 ps=2.16 $ a quarter of the group driver

* a quarter of the seven other wordline NAND2 inputs of a group, and of its 20 um of wire
xgn vss e vss vss sky130_fd_pr__nfet_01v8 w=3.675 l=0.15 ad=0 as=0 pd=0 ps=0 $ 7 x 2.1 um / 4, gate only
xgp vdd e vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0 as=0 pd=0 ps=0 $ 7 x 1.68 um / 4, gate only
cwe e vss 1f

* wordline NAND2 and driver, a quarter of row 31's
xwn0 wb e w_1 vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 ad=0.152 as=0.152 pd=1.63 ps=1.63
xwn1 w_1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 ad=0.152 as=0.152 pd=1.63 ps=1.63
xwp0 wb e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a quarter of 1.68 um
xdp near wb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xdn near wb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The full row's held-off 0.42 um pull-up adds only drain load; a quarter of
* it is under the minimum width, so it is left out.

* wordline strap across 32 columns, as in the macro netlists, at a quarter scale
* 32 pitches of the drawn column's met1 strap (3.61 ohm a pitch) and the
* columns' mean wordline wiring (1.87 fF a pitch, layout/column_wiring.tsv),
* all of it at the far end like the columns' wiring on a macro wordline:
* 115.6 ohm and 59.8 fF at full scale.
rw near far 462.4
cwf far vss 14.95f

* a quarter of the gates of the 64 access devices of a row, lumped at the far end
xload vss far vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.60 ad=0 as=0 pd=0 ps=0

* receiver, trips low so it reports off only near the rail
xrp sense far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the trip point down toward the nfet threshold
xrn sense far vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xop wl_replica sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one logic input
xon wl_replica sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends wordline_replica

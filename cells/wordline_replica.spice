* Replica wordline
.subckt wordline_replica row_en wl_replica vdd vss

* group enable copy, NAND2 with its second input tied on
xen0 eb row_en e_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as the row decoder's group enable
xen1 e_1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xep0 eb row_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xep1 eb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ held off, drain load only
xfp e eb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfn e eb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* the seven other wordline NAND2 inputs of a group, and its 20 um of wire
xgn vss e vss vss sky130_fd_pr__nfet_01v8 w=14.7 l=0.15 ad=0 as=0 pd=0 ps=0 $ 7 x 2.1 um, gate only
xgp vdd e vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=0 as=0 pd=0 ps=0 $ 7 x 1.68 um, gate only
cwe e vss 4f

* wordline NAND2 and driver, as row 31's
xwn0 wb e w_1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xwn1 w_1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xwp0 wb e vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xwp1 wb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ held off, drain load only
xdp near wb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdn near wb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wordline strap across 32 columns, as in the macro netlists
* 32 pitches of the drawn column's met1 strap (3.61 ohm a pitch) and the
* columns' mean wordline wiring (1.87 fF a pitch, layout/column_wiring.tsv),
* all of it at the far end like the columns' wiring on a macro wordline.
rw near far 115.6
cwf far vss 59.8f

* gates of the 64 access devices of a row, lumped at the far end
xload vss far vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.60 ad=0 as=0 pd=0 ps=0

* receiver, trips low so it reports off only near the rail
xrp sense far vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the trip point down toward the nfet threshold
xrn sense far vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xop wl_replica sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one logic input
xon wl_replica sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends wordline_replica

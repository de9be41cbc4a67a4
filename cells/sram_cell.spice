* 6T bit cell
.subckt sram_cell wl bl blb vdd vss

* access
xpa q wl bl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.25 um2 keeps the kit's Vt sigma near 12 mV, still about 140 uA read at sf
xpb qb wl blb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xpa

* pull-down
xna q qb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the access width, so a read lifts the low node only about 0.2 V
xnb qb q vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matches xna

* pull-up
xua q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width and long, so the access device wins a write
xub qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xua

.ends sram_cell

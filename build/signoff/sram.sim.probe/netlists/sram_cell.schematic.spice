* sram_cell
.subckt sram_cell wl bl blb vdd vss
xpa q wl bl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb qb wl blb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna q qb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnb qb q vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.49 as=0.49 pd=3.94 ps=3.94
xua q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
xub qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sram_cell

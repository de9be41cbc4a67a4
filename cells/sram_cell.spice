* 6T bit cell
.subckt sram_cell wl bl blb vdd vss

* access
xpa q wl bl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for a slow bitline (about 2 mV/ps at tt) that the trim steps can follow, 0.25 um2 for the Vt sigma
xpb qb wl blb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xpa

* pull-down
xna q qb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four times the access strength, so a read lifts the low node under 0.1 V
xnb qb q vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matches xna

* pull-up
xua q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width and long, so the access device wins a write
xub qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xua

.ends sram_cell

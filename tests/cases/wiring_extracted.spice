* two-net extraction with known sums
.subckt tiny bl blb vss
X0 bl wl0 q vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.6
C0 bl blb 1.5e-15
C1 bl vss 2.25e-15
c2 blb vss 0.5e-15
Cw3 q vss 4e-16
.ends tiny

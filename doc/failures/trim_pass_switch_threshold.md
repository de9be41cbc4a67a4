# Trim load lost behind its pass switch at fs

The first switched load hung each unit capacitor behind an nfet pass switch gated by the trim bit. The unit then charged only to vdd minus the switch's threshold, and when the loaded node fell toward the inverter's trip point the switch barely conducted. At fs (slow NMOS, 1.62 V, 85 C) a step came out 6 to 12 ps against 20 ps at tt (delay_line bench).

Each unit is now an nfet whose gate is the loaded node and whose source and drain sit at the inverted trim bit. With the bit set, the channel forms over the node's whole swing above the threshold. With it clear, the source and drain sit at vdd and no channel can form. The steps are now 22 to 25 ps at tt, 35 ps at ss, 15 to 19 ps at ff, 24 to 27 ps at sf and 28 to 34 ps at fs.

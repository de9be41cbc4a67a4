# Sense amplifier: low-power tail pumped the tail node above vdd

The low-power tail was one nfet_01v8 of 0.42/16 with tail_lp on its gate. When tail_lp rose, the model gave part of that device's channel charge to its drain, which pushed the floating tail node to 4.6 V. The 3 uA tail then took about 6 ns to bring it back, and the low-power read missed by that much. A 0.42/20 device also fails the model's parameter check at ss (negative Pclm).

Each tail branch is now a minimum-length switch on the tail node above a long current-setting device whose gate sits at vdd. The switch's small gate keeps the tail node clean.

# Sense enable: a longer input device did not unbalance the replica

The first replica tried to make its built-in imbalance with a longer blb-side input device (4/0.8, 4/1.0 and 4/1.5 against 4/0.5), expecting a higher threshold. The kit's nfet_01v8 has a reverse short-channel effect, so the threshold falls with length at these sizes. The longer device also added gate and junction capacitance on the mirror node, and the replica fired later than an amplifier with a 20 mV split at every corner (2.8 to 6.8 ns in low-power mode against 0.95 to 2.4 ns for a real amplifier at 100 mV).

The replica now keeps L=0.5 on both sides and halves the width of the blb-side inputs, so the current ratio of two sets the imbalance.

# d0 margin below 0.1 ns at ff

With d0 taken from stage 9 of the delay line, the decode of a change from row 31 to row 0 settled 0.075 ns before d0 rose at ff (read_fast, extracted column, converged step), under the 0.1 ns of the d0_after_decode row. The old 0.131 ns at ff came from the unconverged 100 ps step.

d0 now leaves the chain at stage 10 and the trim stage starts from stage 13, so dse keeps its place against the wordline. The margin is 0.146 ns at ff and 0.350 ns at ss, and fast access at ss grew to about 5.5 ns.

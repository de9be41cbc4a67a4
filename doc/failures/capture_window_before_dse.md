# Tail enable moved while dse was still high

The first access latches opened when clk, d0 and the replica wordline were low. In a read the replica wordline is already off, because the wordline falls at dse, so the latches could open as soon as d0 fell. The logic bench lets the taps fall in any order within 0.15 ns of clk, and it found fast_en and lp_en changing while dse was still high (rule 'tail enables still while dse is high', from cycle 67). In the macro a read that follows a write or a deselected cycle would then have turned its tail on for a moment in the low phase.

dse is now an input of the capture gate, so the latches open only once dse is low as well. The logic bench gives 0 failures over its 4000 random accesses, and a copy of the RTL without dse in the gate fails it.

# Flow: dout late at the slow Liberty corner

Once every edge in flow/sram_ctrl.sdc came from a transistor run at the Liberty corner's own conditions (ss, 1.60 V, 100 C), the dout check missed by 0.73 ns at the slow corner. In read_fast at those conditions sa_out31 resolved 5.31 ns after the clock's rise, latch_en rose at 5.57 ns and dout31 settled just after the clock fell. The control logic's own checks met by more than 1.1 ns.

The time was in the delay line. d0 tapped the tenth stage, 1.71 ns after the clock at those conditions, because a rising-edge register had to deliver the address through the routed clock tree before d0. With the access held in latches that settle the decode in the low phase, d0 only has to follow the tree to the row gate (0.47 ns at the slow corner), so it now taps the fourth stage, 0.85 ns after the clock. The d0 to dse wait, and with it every code's split, is unchanged. Every read moved 0.5 ns (tt) to 0.86 ns (slow corner) earlier.

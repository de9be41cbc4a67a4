# Delay line: slow tap fall after clk

The tap drivers first had a 0.42 um clk pfet in their NAND2 and a 0.84 um inverter nfet. That pfet turns on only once clk is well below vdd, and it had to charge the 1.68 um and 0.84 um inverter gates, so the taps fell 0.21 to 0.23 ns after clk at tt, about four gate delays.

The clk pfet of each tap driver is now 1.26 um and the inverter nfet 1.26 um. fall_ns is 0.15 ns at tt and 0.21 ns at ss.

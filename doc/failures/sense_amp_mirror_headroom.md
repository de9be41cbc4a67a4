# Sense amplifier: input pair in triode with a pfet_01v8 mirror

The first mirror was pfet_01v8 at 4/0.5. Its threshold is near 1 V at that length, so at balance out1 sat at 0.65 V with the tail at 0.64 V (tt, 1.8 V) and the input pair had no drain-source margin. The widest short pfet_01v8 (8/0.15) still needs 0.97 V of Vsg at ss and -40 C, above the input pair's threshold with body effect (0.88 V).

The mirror is now pfet_01v8_lvt at 8/0.5. Its 4 um2 gives the same threshold sigma as the 1.2 um2 pfet_01v8, and the pair keeps a margin (Vds - Vdsat) of 61 mV at ss and 192 mV at tt. Note that the worst corner for this margin is ss at -40 C, not fs.

# Periphery bench start-up lost at 85 C

The periphery bench began by writing 0 to all 32 rows at once, with every wordline on. The write driver pulls only bl down and leaves blb floating, while the cells that came out of the operating point holding 1 pull blb down through their own access devices. At ss and at ff, both at 1.62 V and 85 C, on the extracted column, blb reached 0 V first, so every row was left holding 1, the later write of 1 to row 31 found nothing to flip and its measure came back empty (doc/crossings.md, run of 2026-12-25 at 6847497).

Cause: the bench's set-up, not the macro. No real access turns on more than one wordline.

Fix: rows 0 to 30 start holding 0 by `.ic` and stay unselected, and row 31 starts holding 1, so the bench's first write flips row 31 alone. Both hot crossings pass since (`signoff sim signoff/sram.toml periphery --corner ss --at vdd=1.62 --at temp=85 --samples 0` and the same at ff, 2026-12-25, figures in doc/crossings.md).

# Trim codes: every split 60 to 80 mV higher on the heavy netlists

The tracking stage and its codes were first chosen on netlists whose lumped columns lacked the drawn column's wiring. With the wiring (about 0.5 pF on each tail) and the larger tail drivers, the tail at column 31 came later and every code's split at the tail rose by 60 to 80 mV. At tt only code 0 stayed under 250 mV at 1.98 V and -40 C, so tt had no free code below it.

Stage 13 of the delay line is now at minimum length and the tracking stage's load is back at 0.9/0.3, which takes about 22 ps (tt) to 32 ps (ss, 1.62 V, 85 C) out of the wait from d0 to dse. The trim sweep at the 20 extremes was then run again on the final netlists, and tt's code 1 holds 135 to 225 mV with codes 0 and 2 beside it.

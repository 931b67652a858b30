# zq_comparator: load in triode, then a systematic offset

The first cut of the comparator had 8u/8u PMOS mirror loads. At ss and -40 C with a 0.57 V common mode the
loads needed 0.88 V of source-gate voltage at 11 uA, so the pair's drains sat at 0.26 V, 0.08 V above the
tail, with the pair in triode and little gain. Loads of 20u/4u (then 20u/6u) put the drains near 0.52 V at
the same corner.

With the gain stage's PMOS matched to the loads, its sink sets where o2 rests when the inputs are equal. With
the 20u/4u pair of that step, a 4u/2u sink (half the tail) left o2 near 0.2 V and an offset of -0.35 to
-0.55 mV, and a 3u/2u sink one of +0.57 to +1.25 mV. A 3.5u/2u sink with the final 32u/4u pair leaves a mean
of +0.05 mV at ss and -40 C and +0.5 mV at ff and 105 C over 16 mismatch seeds, which the chopped search
cancels.

All figures are from a SPICE prototype of the same circuit, swept in .dc against a fixed vref, before the
leaf was drawn.

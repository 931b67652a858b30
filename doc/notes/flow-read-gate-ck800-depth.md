# Read gate: too much logic for one ck800 cycle

The flow met every path of phy_ctrl except those into the read gate's ck800 registers. At the slow
corner (1.08 V, 125 C, 5 % late derate) their logic takes about 4 ns against the 1.25 ns of a
ck800 cycle. Routed (flow bench, signoff sim at 217d4b3), the worst setup slack is -2.939 ns at
slow (rd_cmd into even_samples[7]) and -0.6925 ns at fast (ui[3] into odd_samples[15]).

## Cause

Every ck800 edge computes `ui_next` (a 10-bit add selected by `fresh`, which comes from rd_cmd),
subtracts `window` from it to index the preamble samples, and compares it with the opening,
release, flush and stop points through `in_span`. Those points are themselves sums of `window`,
`gate_pos` and constants. The add, the subtraction and up to four 10-bit comparisons run in series
in one cycle, and the sample index is decoded into 32 enables after them.

The word-clock settings (`window`, `gate_pos`, `train`) do not need that cycle. They change only
while the gate idles, so the constraints give them four ck800 cycles. The UI counter and rd_cmd do
need it.

## Fix, first step

The read gate now registers each span's ends every ck800 cycle (the settings hold while it idles) and
sets and clears each enable where the UI counter equals them, and the preamble samples are shifted
in one cycle after they are taken, so the adders, the range compares and the sample decode are gone
from the cycle (a24ac77). The logic bench passes, and the train case at tt prints the same sequence
as before. Routed, the slow corner still gives -1.156 ns and the fast corner +0.2653 ns (flow bench,
signoff sim at a24ac77; -1.39 ns at slow after global routing), with
the UI counter itself as the worst path (ui[3] to ui[8]: its increment, the stop compare and the
enable). At the slow corner a ck800 cycle leaves room for about three sg13g2 gates after the 0.31 ns
clock-to-output of a register.

## Fix (open)

Count clk_ser cycles on clk_ser, where an event's cycle is met by equality with five nanoseconds to
spare, and keep on ck800 only a two-bit UI phase and the shift registers that place each edge in its
UI. Until then the two setup rows of the flow stay open.

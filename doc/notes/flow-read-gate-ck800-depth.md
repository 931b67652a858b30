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

## Fix (open)

The read gate should register each point once per burst (they are constant while it runs) and
count the UI with a counter whose compares are equalities against registered points, setting and
clearing each enable at its UI. The sample enables should come from their own counter started at
the window. This is a change to the read gate itself, whose sequence outputs other work is
changing, so the flow's setup rows stay open until it is made.

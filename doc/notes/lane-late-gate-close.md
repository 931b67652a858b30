# Lane: a late gate close shows no extra edge

The plan expected a gate that closes after the DRAM's release to show as extra strobe edges and extra
FIFO writes, once the bench DRAM lets go of DQS after its postamble. On the schematic it does not.

After the release both DQS legs settle to the controller's 60 ohm termination. The difference at the
pad rises from the postamble's low to within a few mV of zero, with a short overshoot of about 30 mV
through the channel. The receiver holds its last state on that, and ngspice adds no noise that could
tip it.

We checked this on a burst deck of rx_dqs behind the DQS channel (the flush bench's deck, coarse low
and code 57, eight strobe edges, no flush, the bench DRAM releasing after a three-UI postamble), run at
tt, ss and ff with the gate closing in the postamble, one UI after the release and four UI after it.

| corner | clk_rise and clk_fall edges, each case | pad difference after the release |
|---|---|---|
| tt | 4 and 4 | −0.6 to 30.0 mV |
| ss | 4 and 4 | −0.6 to 28.3 mV |
| ff | 4 and 4 | −1.7 to 31.3 mV |

On silicon the receiver's offset and noise decide whether a late close toggles, so it can add an edge,
which would shift the divider and the last words. A noiseless transient can't show that.

## Fix

- `fifo_words` is kept for what it does catch: a lost strobe edge, a missing flush pulse or an extra
  pulse.
- The lane prints where rcv_en closes against the DRAM's release at the pad after the round trip, as
  `gate_close_margin_ps` (343.1 ps at tt, 342 ps at ss, 341.5 ps at ff in the lane runs of 849eab5),
  and where it opens against the first toggle, as `gate_open_margin_ps`, which is the same. A row on those
  margins, or on the flow's round trip against the postamble, would judge the late close itself.

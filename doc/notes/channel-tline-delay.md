# Channel: ladder ringing sets the time step

The lane's read phase ran at 150 to 230 time points a ns. The channel was a ladder of 51 lumped RLGC
sections, and each section's L and C form a resonator far above the band that the skin and
dielectric branches are fitted for. Every DRAM edge rings in those sections, and the truncation
error of that ringing sets the step. Transistors had little to do with it.

## Profile

We profiled a deck of the three channels alone (DQ, DQS_t and DQS_c), each read by a DRAM-like
driver at its far end and terminated by 60 ohm to 1.2 V at its near end:

- 40 ohm Thevenin sources whose open-circuit levels are sums of tanh edges (40 ps, 10 to 90 %) in
  B sources, with no PWL corners;
- DQ plays 70 bits of PRBS7 (seed 0x7F) at 625 ps a bit from 1 ns, DQS_t the strobe with two UI of
  preamble, DQS_c its complement;
- `tran 20p 45.75n` as in the lane (so the largest step is 20 ps), `.options method=trap`, default
  tolerances, one thread, points taken from ngspice's `rusage`.

The ladder took 6,651 accepted and 2,975 rejected points, 145 accepted points a ns (210 with the
rejected ones) and 8.7 s. The figure of 227 points a ns in the design note on the lane's run time
came from a different deck.

## Fix

Each part is now cut into spans. A lossless T line carries the span's delay and impedance, and one
loss section with the same skin-effect R-L pairs and dielectric R-C branches sits in its middle. The
loss section has no bulk L or C, so it does not ring. The T lines need `rel=10`. At the default, a
five-span board took 41,112 points instead of 2,417, and the ten-span channel had not finished after
15 minutes.

We tried several board span counts with one span in each package, in hand-run copies of the channel
testbench's decks and of the profile deck. All kept the pulse check at 0.03 %. The reference for timing is a ladder of the same line in 204 sections run with a 2 ps
largest step, and the crossing column gives the spread of the 31 DQ crossings at the near end
against it.

| board spans | `loss_db` | accepted / all points a ns | DQ crossings against reference |
|---|---|---|---|
| 3 | 5.445 dB | 50.3 / 50.4 | -10.3 to +0.6 ps |
| 4 | 5.360 dB | 50.2 / 50.4 | -6.0 to +4.7 ps |
| 5 | 5.322 dB | 51.2 / 52.8 | -3.1 to +6.4 ps |
| 8 | 5.282 dB | 53.3 / 59.6 | -0.1 to +3.2 ps |
| 10 | 5.273 dB | 52.1 / 56.5 | -0.9 to +1.7 ps |
| 12 | 5.268 dB | 52.8 / 57.7 | -0.4 to +0.9 ps |
| 10, two spans a package | 5.272 dB | 62.8 / 82.4 | -6.1 to +5.6 ps |
| 51-section ladder | 5.255 dB | 145 / 210 | -6.1 to +2.7 ps |

Three to five spans meet the loss and the points a ns as well, but put the span resonance at 3 to
5 GHz, inside the fitted band, where S21 moves by 2.2 to 3.9 dB from the fine ladder below 6 GHz.
Their DQ edges move by 6 to 10 ps. We kept ten spans of 50 ps on the board and one span in each
package. Two spans a package (25 and 30 ps) raised the count to 63 accepted points a ns.

## Result

| figure | 51-section ladder | T-line channel |
|---|---|---|
| `loss_db` | 5.255 dB | 5.273 dB |
| `pulse_error_pct` | 0.028 % | 0.029 % |
| `pulse_peak_v` | 0.392 V | 0.397 V |
| `pulse_peak_ps` | 1320 ps | 1338 ps |
| channel-only deck, accepted points a ns | 145 | 52 |
| channel-only deck, all points a ns | 210 | 56 |

The first four rows come from `signoff sim signoff/slice.toml channel --corner tt`, and ss gave the
same figures for the new channel. The deck rows come from the profile above, run by hand. At 52
points a ns the step sits at the 20 ps limit of the lane's `tran` line for most of the read.

The lane, pdn and tx_dq testbenches instantiate `dq_channel` and were not rerun with the new
channel, so their recorded figures still come from the ladder.

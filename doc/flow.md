# Logic flow

phy_ctrl goes through the stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) by one
script, flow/run.sh. The script calls the flow's own Makefile with the design files in flow/ and
builds everything in build/flow of the project, so neither the flow's tree nor the sources are
written. The flow synthesises with Yosys (slang front end, area script), places, builds the clock
tree, routes, fills and extracts with OpenRCX, and times the routed design at the kit's slow and
fast Liberty corners in one session.

We run it in one of three ways:

- `make flow`, which runs the flow bench below;
- `signoff sim signoff/slice.toml flow -j 1`, the same bench under signoff, which judges the six
  flow rows;
- `flow/run.sh [TARGET]` for a single ORFS target while working (`synth`, `floorplan`, `route`,
  `finish`; the default is `finish`), with `NUM_CORES` threads (two unless set).

## Flow settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | repair and reports at both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the kit's corner views |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | repair past zero, so that extraction does not undo it |
| ABC_AREA | 1 | area mapping, because clk_word paths have room |
| CORE_UTILIZATION, PLACE_DENSITY | 55 %, 0.65 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree's leaves, and the root needs a buffer distance |
| MAKE_TRACKS | flow/make_tracks.tcl | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | 0.3 layer adjustment on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| POST_FINAL_REPORT_TCL | flow/corner_report.tcl | worst slack at each corner and the constraints as read |

## Constraints

The constraints are in flow/constraint.sdc. The clocks are those of the slice:

| clock | period | source |
|---|---|---|
| clk_word | 10 ns | word clock, rising with clk_ser and ck800 |
| clk_ser | 5 ns | serial clock, in phase with clk_word |
| ck800 | 1.25 ns | DQ clock of the serialiser tree, both edges used by the read gate |
| rd_clk | 5 ns | ck4 of the read strobe divider, asynchronous to clk_ser |

A 5 % derate is set early (0.95) and late (1.05) on the whole design. Clock uncertainty is 50 ps
for setup and 20 ps for hold. Inputs are driven by sg13g2_buf_4, and every output carries 10 fF.

| ports | clock | delay (max, min) |
|---|---|---|
| reg_addr, reg_wdata, reg_write | clk_word | 2.0, 0.3 ns in |
| register data, codes, ZQ controls | clk_word | 2.0, 0.0 ns out |
| wr_byte, rd_cmd, drive_en, odt_en, preamp_en | clk_ser | 1.0, 0.0 ns out |
| rd_byte | rd_clk | 1.0, 0.3 ns in |
| rcv_en, div_rst, flush_en | ck800 | 0.9 ns from the register's clock pin |

The exceptions, each with its reason in the file:

- rcv_en, div_rst and flush_en are bounded by a maximum delay of 0.9 ns from their register's clock
  pin, because the receiver and the divider take them in UI steps and not on a ck800 edge.
- rst_n (4.0 ns), zq_cmp (2.0 ns) and dqs_rcv (1.0 ns) are asynchronous. Each keeps a maximum delay
  that ignores clock latency and loses its hold check.
- The read FIFO crossing from rd_clk to clk_ser (the Gray write count and the FIFO words) keeps a
  bound of 2.5 ns, half an rd_clk period, and loses its hold check.
- The word-clock settings of the read gate have four ck800 cycles, because they change only while
  the gate idles, at least one clk_ser cycle ahead of the command that starts it. The preamble
  samples have two clk_word cycles, because centring reads them only after read_done.

## Size

The plan allows about 4,000 cells. The first synthesis gave 10,258 mapped cells (Yosys with the
typical Liberty, 1,676 flip-flops), and the error map took about half of it, with 24 checkers of
16-bit popcounts and their counters. Two changes brought that to 7,435 cells and 1,381 flip-flops
with the same training and register results:

- One PRBS stream a DQ serves all three alignments. Each alignment reads the stream from its own
  offset, so the 24 checkers became eight.
- Centring only asks whether an alignment had an error, so each alignment keeps one error flag, and
  only the alignment in the register is counted (one 128-bit popcount instead of 24 16-bit ones
  and their adder trees). The ERRORS register reads as before.

The logic bench passed all 35 cases after both changes (failures = 0, zq_timeouts = 4, 0 unknown
outputs in the reset test, 241 s of CPU, run at 060a360).

The flow's own synthesis, with its area script and buffering, maps the same logic to 10,801 cells.

## Results

The last whole run, the clean-clone `.ci/run` of a466666 (2026-12-21), routed the logic with four read
alignments, six preamble toggles, the read FIFO on rd_clk's falling edge with its skip flag, and the read
gate's outputs built from both copies by the parity of their ends.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | -0.8144 | 0.3792 |
| worst hold slack (ns) | 0.16 | 0.0542 |

Derate 5 % early and late, 0 detailed-route violations, 13,550 cells, 192,200 um2 of cells, and
4,375 s of CPU for the bench. Setup at slow stays open in the read gate's UI counter. The FIFO's skip flag
is set asynchronously by div_rst, which changes only while rd_clk is idle, so the constraints keep no
recovery check from ck800 to rd_clk. Without that exception a flow bench run of the same logic reported a
recovery path from the release flop to the skip flag at -1.56 ns after global routing at slow.

The run before, the clean-clone `.ci/run` of 9ab6f79 (2026-12-21), gave these figures, with the read
gate's span ends registered and met by equality. They are those of the `signoff sim` run at a24ac77, whose
logic and constraints are the same.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | -1.156 | 0.2653 |
| worst hold slack (ns) | 0.1218 | 0.0582 |

Derate 5 % early and late, 0 detailed-route violations, 11,850 cells, 174,100 um2 of cells, and
4,854 s of CPU for the bench. Setup at slow stays open in the read gate's UI counter. The tables that
follow are the first run, before that change.

The figures below come from the routed layout of one run of the flow bench
(`signoff sim signoff/slice.toml flow -j 1` at 217d4b3, two threads), timed by OpenSTA with
OpenRCX parasitics and the SDC's derates in force. The bench's parser for cells and area was
corrected after that run (it had subtracted the fill cells twice and printed negative values), and
the two figures below were read by the corrected parser from the same run's metrics.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | -2.939 | -0.6925 |
| worst hold slack (ns) | 0.1204 | 0.0488 |

| figure | value |
|---|---|
| derate, early and late (%) | 5 |
| detailed-route violations | 0 |
| cells (fill and taps left out) | 11,707 |
| cell area (um2) | 166,854 |
| die | 615 x 615 um |
| CPU time of the bench (s) | 4,762 |

Every path group meets setup at both corners except the read gate's own ck800 registers. At slow
the worst path runs from rd_cmd into even_samples[7], and at fast from ui[3] into
odd_samples[15]. The design note on the read gate's ck800 depth gives the cause. Its first step
(span ends registered and met by equality, a24ac77) brought the routed slack to -1.156 ns at slow and
+0.2653 ns at fast (flow bench, signoff sim at a24ac77: hold 0.1218 and 0.0582 ns, no route violation,
11,850 cells, 174,100 um2, 5,381 CPU s), with the UI counter as the worst path at slow, and the change
that remains moves the count to clk_ser. The table above is the run of 217d4b3. The hold checks are met after 89 hold buffers at the clock tree. The detailed
router ended with no violation, and check_antennas found none after one diode was placed.

The CPU time went to detailed routing (3,653 s), global routing (525 s, of which 299 s pin access),
the clock tree (197 s), placement (149 s), floorplan (84 s) and synthesis (23 s). The detailed
router started from 3,320 violations and needed five iterations, then three more after the antenna
repair. This is four times the plan's 1,200 s for the flow. With the platform's own tracks, pin
access alone had run for more than 8 minutes on one thread over 900 unique instance patterns when
we stopped it, against 91 patterns on the cells' grid.

![Routed phy_ctrl](img/phy_ctrl_layout.png)

The picture is drawn from the 6_final.gds of the flow bench in the clean-clone run of 9ab6f79 by the project's layout plotter:
`$PYTHON_EXE tools/plot_layout.py build/flow/results/ihp-sg13g2/phy_ctrl/base/6_final.gds doc/img/phy_ctrl_layout.png --width 600`.

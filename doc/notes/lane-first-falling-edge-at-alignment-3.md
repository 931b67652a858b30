# Lane: read bit 0 on the first falling strobe edge at alignment 3

With four preamble toggles, delayed strobe edge j samples data bit j + a − 4. At alignment 3, which
training picks at ss, read bit 0 is therefore sampled by edge 1, the first falling edge after the
static preamble. The lane at ss (d770262, schematic cells with the extracted delay line, coarse low,
code 57) gave `read_centre_offset_ui` 0.1003 against 0.1, with setup 111.2 ps and hold 236.6 ps.

Bit 0 alone sets the setup side. Its setup is 111 ps, the next worst is 169 ps (bit 63), and the median
is 274 ps. Without bit 0 the offset would be about 0.054 UI.

The cause is the first strobe pulse. After four UI of static low the channel delivers a narrow first
pulse, and the strobe path narrows it further, so the first clk_rise pulse is 427 ps wide at ss against
644 ps in steady state, and clk_fall 0 comes 78 ps ahead of the settled grid. At tt the same pulse is
514 ps wide and clk_fall 0 is 30 ps early. At alignment 2 or below, bit 0 falls on the third edge or
later, which has nearly settled.

Against the grid of the settled edges (a straight line through edges 10 to 29 of each clock), the first
edges of the ss lane run lie as below. Strobe edge 2k becomes clk_rise edge k and strobe edge 2k + 1
becomes clk_fall edge k. Positive is late.

| clock edge | clk_rise | clk_fall |
|---|---|---|
| 0 | +139.6 ps | −78.0 ps |
| 1 | +25.5 ps | −3.8 ps |
| 2 | +6.4 ps | −4.2 ps |

Bit 0 also follows the long idle-high run before the burst, so its own crossing comes late, which cuts
the setup side a little more.

The late gate is not the cause. A burst deck of rx_dqs behind the channel at ss, coarse low and code 57,
with the gate opened 342 ps ahead of the first toggle (as the lane places it after the 1.0 ns round
trip) and 1,342 ps ahead (the logic's own time), gave a first clk_rise pulse of 477 and 486 ps and a
first fall-to-rise spacing of 679 and 676 ps.

## Fix

The lane judges what the logic trained and keeps bit 0 in the figure. The fix belongs in the read
sequence or the strobe path, and it is not made here:

- Six preamble toggles (`READ_TOGGLES` 6, still even, so the window and the burst stay whole even UI)
  would put bit 0 at alignment 3 on edge 3, the second falling edge after the static preamble, which
  lies 3.8 ps off the grid at ss.
- A toggling start of the preamble, or a shorter static part, would let the channel settle before the
  first sampled edge.
- Read centring on the loop model could include the first edges' settling, so that training sees the
  early sample as the lane does.

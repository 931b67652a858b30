# Logic: last word lost at long strobe delays

The first gate cases read nine words instead of ten at coarse settings 1 to 3 and at coarse 0 with
fine code 127. read_gate reasserted div_rst two UI after the flush window, but the flush edges enter
the strobe path ahead of the delay line and leave it up to about 6 UI later at ss (725 ps at code 0,
three coarse steps and the fine span). The dividers were reset before the flush edge that clocks the
last word into the FIFO arrived.

div_rst now stays released for 12 UI after the flush window (`DRAIN` in read_gate), which covers the
longest delay setting with margin. All gate and read cases then count ten words in every burst.

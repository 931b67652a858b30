# dqs_delay_line: rise-fall skew at the slow, cold corner

The delay bench at the crossed corner ss_cold gave a rise-fall difference of 19.64 ps at code 14,
against the 15 ps of delay_rise_fall_skew (`signoff sim corners/crossed.toml delay --samples 0 --corner
ss_cold`, commit f0b5152, schematic, 2,084 s of CPU). The clean-clone run of 8103f72 gave 14.7 ps at ss.

The difference swings inside every row, as the note on the skew over a row describes. Over rows 1
to 7 it runs from about -13 ps to +15 ps. Row 0, whose cells sit on n1 and on n16 next to the output
drivers, reaches +19.6 ps at code 14 from -3.9 ps at code 0. At ss the largest difference also sits
at the start of the sweep (15.2 ps at code 17 in the strobe section's run at 5c7f92e), because a cap on
n16 parts the clocks far more than one on n1. We have not traced why the cold corner adds about 4 ps
there.

The fix is the step that the note on the skew over a row names. The cells of the last two nodes would
be spread over all rows, and the code-0 offset of the output drivers trimmed. That redraws the line and
its row order, which is not a small change, so we have not made it. The miss is listed as
crossed_delay_ss_cold in the open items.

# dqs_delay_line: fine sweep missed the eye centres at ff

At ff codes 0 to 127 covered 386 to 919 ps after the DQS crossing, while the read-eye centres lie
at 312 and 938 ps. No code reached a centre, and read centring found no run closed on both sides.
A single line that keeps 100 ps from either end of its sweep around some centre needs at least
825 ps of range at ff, because centres repeat every UI. With 127 codes that puts the step at ss
over 20 ps.

The line now has a coarse setting ahead of the fine stages: thirteen plain inverters between two
NAND gates, or a bypass through one NAND gate, selected by the coarse bit. Training treats it as
an outer loop like the bit alignment, so each fine sweep stays monotonic. Folding it into the
fine code would not be monotonic, because the coarse group scales about 1.9 times from ff to ss
and the fine line about 2.4 times.

The sixteen-stage line also moved the code-0 delay at ff from 380 to about 600 ps, which alone
puts the 938 ps centre inside the fine sweep at ff. The coarse setting covers the corners where
the data path's own delay, once rx_dq has a stage ahead of its samplers, moves a centre near an
end of the sweep.

# dqs_delay_line: centre margin at an alignment the logic does not train

The delay bench's centre margin searched every alignment that the fine sweeps spanned. At ss the
extracted line's coarse-low sweep runs from 1,654.9 to 3,017.1 ps after the DQS crossing, more
than two UI, so some eye centre always lay well inside it. The row passed at alignment 3 (667.2 ps
in the clean-clone run of 9ab6f79) while phy_ctrl trained alignments 0 to 2 only, so it could not
fail for the case it guards.

The bench now takes the alignments from 0 to the LARGEST_ALIGNMENT that phy_ctrl declares and
picks the centre as read_centring does, as the read strobe path document describes under
Testbench. With LARGEST_ALIGNMENT 2 the delay bench at ss on the extracted line (`signoff sim` at
1bff208) found these runs:

| alignment | coarse low | coarse high |
|---|---|---|
| 0, 1 | no passing code | no passing code |
| 2 | codes 0 to 34, clipped | no passing code |

Training takes the clipped run of alignment 2 (code 17). That eye's centre lies 1,697.1 ps after
the crossing, only 42.22 ps after code 0, and delay_centre_margin misses its 100 ps. The cause is
the line's insertion delay at ss (1,655 ps at code 0), which puts code 0 after the centre of the
last trained eye.

The fix is in the logic, which now trains a fourth alignment (LARGEST_ALIGNMENT 3, with four read
preamble toggles). The same bench at a1d9f8f, with that logic merged, finds alignment 3 closed at
coarse low (codes 36 to 91) and takes code 63, whose eye centre lies 667.2 ps from code 0 and
695.0 ps from code 127. Every other figure of the two runs is the same to the last printed digit.

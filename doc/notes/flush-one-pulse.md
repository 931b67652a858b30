# Flush stage: one pulse leaves the last word in the demultiplexers

With FLUSH = 2 UI in read_gate, flush_en gave one ck800 pulse. The first flush bench run at tt passed
that pulse to clk_rise and clk_fall at full height at coarse low code 0 and coarse high code 127, but
the byte of the last word was never read: on a burst of two toggles and eight bits it needs clk_rise
edge 12 after the release, and the strobe gave 6. The demultiplexers take a word out on the divided
clocks, so the edges that the DRAM's strobe stops short of are counted in fours of clk_rise, not in
one or two.

The logic takes ten words a burst, and the tenth ends two strobe edges before the DRAM's last one.
The lane reads it on the fifth edge after the DRAM's last, so FLUSH is now 6 UI, three ck800 pulses.
A longer flush would give the logic an eleventh FIFO write in its read-path model (FLUSH = 14 gave 61
failed logic checks, every one reading 11 words), and the partial eleventh word holds only bits past
the 64 that the checkers compare.

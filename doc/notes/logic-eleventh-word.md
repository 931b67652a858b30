# Logic: a read burst fills eleven FIFO words

With four preamble toggles, data bit i is received bit i + 4 - a at alignment a, so the 80 bits of a
burst span received bits 4 - a to 83 - a. Below alignment 4 that reaches into an eleventh word (bits
80 to 87). With the six toggles used now the span is 6 - a to 85 - a, in the eleventh word at every
alignment. With the FIFO written on rd_clk's falling edge, word n is written on clk_rise edge 4n + 8,
so word 10 needs clk_rise edge 48. The DRAM's 84 strobe edges give 42 clk_rise edges, and three flush
pulses stopped at edge 45.

A copy with FLUSH at 6 UI wrote ten words in every data burst of gate_flight_2200_round_trip. The
checkers need only received bits up to 67, so their error counts cannot show the lost word, and only
the word count does.

FLUSH is now 12 UI, six ck800 pulses, and every data burst writes exactly eleven words after the
skipped first fall. The divider reset, the termination's turn-off and burst_seq's end moved later
to follow, and the bench checks WORDS after every data burst.

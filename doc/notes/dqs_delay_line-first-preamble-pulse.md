# dqs_delay_line: first read-preamble pulse lost at ss

With eight line nodes of sixteen cells, the first strobe pulse of a read preamble behind the
channel (570 ps wide at the pad at ss) left code 127 as a 205 mV runt. The delay bench did not
see it, because it drove ideal 40 ps pulses through 24 ohm and measured settled cycles only.

The cause is the load on each node. With every cell on, a node carried 133 fF and took about
160 ps at ss, so a pulse that enters the line already narrowed by the channel loses width at each
loaded stage. The steady 800 MHz strobe survives, because each of its pulses follows a full
period and the nodes start from the same levels.

The line now has sixteen stages with eight cells on each node, so a node carries half the load
and its edge about half the time. The delay bench has a case with the DQS channel, the DRAM's
40 ohm driver and a read preamble, judged on the first pulse of each burst. The cost is the
unloaded delay of eight more stages, which the strobe insertion note covers.

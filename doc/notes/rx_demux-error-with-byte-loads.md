# rx_demux: one wrong bit at tt with the byte's loads

With the six other DQ's samplers and demultiplexers on the strobe nets, the 60 fF routes, the
three-stage divider output buffers and the upsized clock complements, the demux bench at tt
(commit da6c4f8, schematic) gives 1 wrong bit of the 48 compared. The divider buffers add two
inverters between the strobe and each demultiplexer clock, which moves every ck2 and ck4 edge
later against the sampler outputs, and the byte's loads slow the strobe edges. Which bit fails and
why is not traced yet, so the cause is open.

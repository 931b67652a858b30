# Lane: run time

The lane testbench takes about 45 minutes of CPU at tt, against the plan's two to three minutes. Device
evaluation of about 5,400 PSP transistors is 82 % of the transient, and the time step sits near 50 to 60
points a ns while writing and 150 to 230 while reading.

We profiled short decks of the lane at tt (8 written bits, codes 30, 30, 28 and 66, schematic) and found
two causes besides the device count.

- The read phase's short steps come from the channels, not the transistors. A deck of the three channels
  and the DRAM driver alone takes 227 points a ns. The lumped RLGC sections ring far above the band that
  the channel model is fitted for, and the default charge tolerance (1e-14, which ngspice also applies to
  inductor flux) makes the step follow that ringing. chgtol=1e-12 brought the channel-only deck from
  2,975 to 1,069 points over 16 ns and moved the strobe delay behind the channel by 2 to 2.6 ps.
- The PWL gate sources of the neighbour loads add a breakpoint at every UI. Smooth edges cut the write
  phase's points by 23 %.

The six pre-driver and slice pairs of each launch path get the same inputs in two groups (four ODT slices
and two others), so each group can be one instance with m=4 or m=2. Pad waveforms and supply charge match
six separate slices within 0.03 %, and 1,776 devices leave the lane. This changes the per-slice control
ports of tx_dq, tx_dqs and slice_lane into two groups.

A trial with all three changes ran the whole lane at tt in 884 s of transient CPU on a busy machine, with
0 bit errors, 383.8 mV and 0.828 UI (against 385.8 mV and 0.830 UI) and 1.675 pJ/bit. A 40 ps maximum
step or reltol=2e-3 on top moved the eye height by 3 to 5 %, so neither is acceptable. These changes
are not in the lane yet, and ss and ff were not tried.

# rx_sampler: hysteresis from an incomplete precharge

The first smaller sampler behind the preamp (8 um input pair, 4 um latch NMOS, 0.6 um precharge
PMOS) decided a +25 mV input at its own inputs wrongly at ss without mismatch, right after a
negative decision. A slow ramp of the differential input flipped the decision at +12 mV going up
and at -12 mV going down, so the sampler held 12 mV of hysteresis.

The small precharge devices leave the node that fell in the last decision a few millivolts below
the other at the end of the 625 ps low phase (xa 1.136 V against xb 1.143 V at ss). The latch
starts from that imbalance and favours the previous bit.

Two 0.5 um PMOS equalisers, one between xa and xb and one between da and db, both on clk, now
short the two sides during precharge. The same ramp then flips at +2 and -2 mV, which is the
ramp's step. The equalisers add 1 um of PMOS gate to the strobe load, less than widening the four
precharge devices would.

# rx_dq: vref shift at a burst start

With 9.5 pF of local decoupling on each DQ's vref input (five 30 um x 30 um cap_cmim to VDDQ, two
to VSSQ) the sampler bench's burst run moved vref by 2.58 mV at ss, against the plan's 2 mV. The
run switches eight preamps on at the turnaround while four of the pads fall from VDDQ to 0.4 VDDQ.
A pad that falls hands the tail current to the vref side of its pair, whose gate charge rises by
about 55 fC, and the eight inputs draw about 230 fC from the DAC in all. The enable itself moves
vref little, because with the pads idle high the vref devices stay off.

Each DQ now carries ten units (13.5 pF, seven to VDDQ and three to VSSQ, as the DAC), so the byte's
vref holds 122 pF with the DAC's own. A design run of the same case gave 1.90 mV. The cost is a
DAC settling time constant of about 1 us instead of 0.1 us, so read centring must wait about
6 us after a full-scale code step and less for the step of 2 codes it uses.

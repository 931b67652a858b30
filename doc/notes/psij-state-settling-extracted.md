# PSIJ: off units' middle nodes settle slowly on the extracted line

The first psij run at tt on the extracted delay line stopped in its state run: "the deck has not
settled with DQS held high (49.7 mV in the last 0.5 ns)". The state run ramps the supply from zero,
holds DQS high for 4 ns and then low for 4 ns, and requires every node to move by less than 25 mV
over the last 0.5 ns of each hold, because the settled states seed the operating points of the
later decks.

## Cause

The drifting nodes were the middle nodes (mid) of units that are switched off (xunit6, xunit7,
xunit10 and xunit11 at the trained code 70). Each line edge couples such a unit's floating bottom
plate and its middle node down through the cap and MA, and the middle node then recharges towards
VDD through the 0.3 um hold-high PMOS alone. On the extracted line at tt, xunit7[0]'s middle node
fell to 0.33 V when n7 fell and was back at 1.117 V only 3 ns later, still rising by 48 mV in 0.5 ns.
About 1 ns more brought the rise within 25 mV (1.147 to 1.170 V from 6.5 to 7.0 ns). The current
unit's wider switches and the layout's plate wiring add to the capacitance on that node.

These nodes do not carry the strobe, so the timing figures do not depend on them, but a seed taken
while they move is not a settled state.

## Fix

Each DQS level of the state run is held 8 ns instead of 4 ns (STATE_HOLD in benches/psij.py), which
leaves margin for the slower PMOS at ss. The state run took 30 s of CPU at tt with 4 ns holds (ngspice alone, on
the deck of the failed run), so the longer holds should add about as much again a corner.

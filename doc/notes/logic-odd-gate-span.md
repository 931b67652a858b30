# Logic: an odd gate span on a single flop copy

With the gate opened three UI ahead of the first sample past the first edge, the data gate stays open
for 3 + 84 = 87 UI, an odd number. read_gate drove rcv_en from the rising-edge flop of its span, or
from its falling copy one UI later when the opening was odd, and every span between even UI has an
even length. The gate then closed one UI early after an even opening and one UI late after an odd
one. The divider reset, released two UI before the opening and reasserted 24 UI after the close, has
an odd span for the same reason.

A copy of the logic with the single-copy select on rcv_en failed gate_flight_300_long_preamble and
gate_flight_2200_round_trip, each with all 12 data gates closing outside the postamble.
gate_flight_4400 passed, because its late close still fell inside the three-UI postamble at zero
round trip.

read_gate now builds each output from both copies by the parity of both its ends: the rising copy
when both are even, the falling copy when both are odd, their union when only the close is odd and
their overlap when only the opening is odd. The two copies never change on the same edge, so the
union and overlap cannot glitch.

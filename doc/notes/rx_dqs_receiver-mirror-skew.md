# rx_dqs_receiver: falling output slower through the NMOS mirror

The output node of the symmetric load is pulled up by one PMOS mirror and pulled down through a
PMOS mirror and an NMOS mirror in turn. With equal mirror gains the pull-down came 25 ps later
than the pull-up at tt, which is the whole DCD budget of the strobe. The NMOS mirror output device
is now 3 um against a 2 um diode (gain 1.5), which brings the two edges within 3 ps of each other
at every corner (receiver alone, first strobe bench).

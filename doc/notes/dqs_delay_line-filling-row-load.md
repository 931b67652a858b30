# dqs_delay_line: the filling row loaded the line at every row boundary

The first cell had the row switch on the bottom plate and the column switch below it, with a
next-row switch in parallel. In the row that is filling, the row switch of every off cell is on,
so the plate sees the floating middle node and its three junctions in series with the cap. That
load appears for 16 cells at once when a row starts, and the steps from code 15 to 16 and from
63 to 64 read 28 and 30 ps at tt against 6 ps elsewhere.

The middle node of every off cell is now held at VDD by two 0.3 um PMOS (one on the row bit, one
on the column bit), fed from a per-row inverter of the next row bit so that they never fight the
full-row switch. The plate switch has its gate tied high, so an off cell's plate floats above
VDD - Vt and the load of every off cell is the same single junction. Steps at row boundaries are
now the same as inside a row.

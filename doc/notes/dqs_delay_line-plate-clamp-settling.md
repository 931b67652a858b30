# dqs_delay_line: plates of a new row took two cycles to settle

An intermediate cell kept the row bit on the plate switch and held only the middle node high.
The plates of the rows not yet reached then float low, and when a row starts its 16 plates are
pulled up to VDD - Vt through the plate switches in subthreshold. The first strobe edge after
code 16 came 20 ps late and the second 6 ps late, so the delay of a code depended on how long it
had been set.

The plate switch gate is now tied to VDD and both the row and the column bit act on the middle
node, so the plates of every off cell float high whatever the code. After a code change only the
plate of the cell that turns on moves. It discharges through about 10 kohm in under 400 ps, so
the delay bench sets each code 450 ps ahead of the DQS edge that it measures.

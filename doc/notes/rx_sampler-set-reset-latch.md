# rx_sampler: set-reset latch driven through buffers

With the preamp in front, the regenerative latch decides in about 100 ps at ss, and the NAND
set-reset latch driven straight from xa and xb took another 300 ps to reach full swing. Widening
its PMOS on xa and xb would speed it up, but those devices load xa and xb through their
gate-drain capacitance with the output that has to flip, which is the stored-bit dependence
that the note on the SR latch load describes.

The cell now buffers xa and xb with inverters (2 um / 1 um) and drives the outputs with 6 um NMOS
pull-downs against cross-coupled keepers (3 um PMOS, 0.5 um NMOS). The load on xa and xb no
longer depends on the stored bit, and the nominal resolve time at ss fell from about 430 ps to
384 ps in a design run. The rising output is the slower one because it carries the
demultiplexer input, so the positive input case resolves about 45 ps later than the negative.

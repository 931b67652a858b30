# rx_sampler: SR latch load that depends on the stored bit

The first sampler drove the NAND SR latch straight from the regenerating nodes xa and xb, each on
the top NMOS of its NAND stack. That device's channel is on or off depending on the bit the latch
holds, so xa and xb saw gate loads that differed by a few fF according to the previous decision.
At ss a 10 mV input of the opposite sign to the last decision was read wrongly in every cycle.

Two inverters between xa/xb and the latch removed the error but added about 60 ps at ss. The cell
now drives xa and xb onto the PMOS and the bottom NMOS of each NAND, and the fed-back output onto
the top NMOS. The bottom device's channel is on with both terminals at ground in either state, so
the load on xa and xb no longer depends on the stored bit, and the two inverter stages are gone.

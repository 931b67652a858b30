* rx_dq: read path of one DQ, two samplers and their demultiplexers
*
* BIT ORDER
* After rst, r1 and f1 are the first clk_rise and clk_fall edges, and r(k), f(k) the k-th ones.
* A byte is the eight UI sampled at r(4j+1) f(4j+1) ... r(4j+4) f(4j+4), j = 0, 1, 2, ...
*   UI order   0    1    2    3    4    5    6    7
*   bit        qr0  qf0  qr1  qf1  qr2  qf2  qr3  qf3
* qr3..qr0 change just after the ck4_fall rising edge that follows f(4j+5) and hold for 5 ns.
* qf3..qf0 change just after the ck4_rise rising edge that follows r(4j+6), one UI later.
* The logic should take both words on the falling edge of ck4_rise, which is mid-word for both.
* The last byte of a burst leaves the demultiplexers three strobe edges after its last bit was
* sampled (f(4j+4) to r(4j+6)), plus the divider and latch delay.
*
* The rise demultiplexer runs on the fall divider's clocks and the fall demultiplexer on the rise
* divider's, so every decision is taken one UI after its sampler fires.

.subckt rx_dq pad vref clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall qr3 qr2 qr1 qr0 qf3 qf2 qf1 qf0
+ vdd vss

* SAMPLERS
xsampler_rise pad vref clk_rise rise_p rise_n vdd vss rx_sampler
xsampler_fall pad vref clk_fall fall_p fall_n vdd vss rx_sampler

* DEMULTIPLEXERS
xdemux_rise rise_p ck2_fall ck4_fall qr3 qr2 qr1 qr0 vdd vss rx_demux
xdemux_fall fall_p ck2_rise ck4_rise qf3 qf2 qf1 qf0 vdd vss rx_demux

* ROUTE
Cwire_pad pad vss 10f          $ estimated wire load, pad to both samplers
Cwire_vref vref vss 10f        $ estimated wire load, vref spine to both samplers
Cwire_rise_p rise_p vss 4f     $ estimated wire load
Cwire_fall_p fall_p vss 4f     $ estimated wire load
.ends rx_dq

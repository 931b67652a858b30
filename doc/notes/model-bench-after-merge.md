# Model bench: stopped at ss after the preamp, the ZQ comparator and the seventh finger came in

The model bench runs the zq, sampler, psij and pdn benches' own functions for its block parameters.
In the clean-clone run of 8103f72 it stopped at ss before printing anything, and the read_eye row had
no figure.

- The zq bench's `calibrate()` now returns a dictionary of codes from the comparator search, and the
  model bench still unpacked four values. It also lacked `zq_comparator` and `rx_preamp` in its cell
  list, so its ZQ deck stopped on an unknown subcircuit first.
- The sampler bench's `resolve()` now takes VDD and returns a dictionary.
- With those mended, the loader stopped the bench on the driver's 20 to 80 % rise time at ss,
  241 ps against a plausible range of 5 to 200 ps. The seventh trim finger adds gate and pad
  capacitance, and the edge really is that slow (fall 156 ps). The range now ends at half a UI
  (320 ps), which still catches a driver that does not switch.

The model bench now carries every leaf cell, and it calls both benches as they are.

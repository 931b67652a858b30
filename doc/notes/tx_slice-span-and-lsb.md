# tx_slice: span and LSB cannot both hold at code 0

With a base leg and six binary fingers of weight w (relative to the base conductance), the span is 1 + 63 w
and the first step, code 0 to code 1, is w itself. A span of at least 2.3 needs w of at least 2.06 %, so the
first step can never be 2 % or less. We chose w = 2.15 % and give the LSB as the step at the calibrated code,
which is what limits the calibration error. At ff the calibrated codes are 6 (pull-up) and 10 (pull-down),
where the step is 1.91 %. The first step itself is 2.2 % (pull-up) and 2.3 % (pull-down) at ff, from the zq
bench's slice sweep.

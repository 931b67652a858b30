# Low ZQ reference within the trim at ff

The logic bench case zq_reference_low puts a 100 ohm reference on the replica with the ff leg table and
expects a time-out. With the leg tables of the seven-bit tx_slice (commit 90b5705) the search instead ends
at pull-up 81 and pull-down 91, and the case fails three checks.

The cause is the seventh trim finger. It widened the span to 3.73, and the ff pull-up reaches 73 ohm at code
127 where the six-bit table stopped at 116 ohm. A 100 ohm reference therefore lies inside the ff trim, and
zq_cal, which detects a bad reference only by running off an end of the trim, takes it as a valid one.

## Fix

zq_cal now treats a calibrated code outside 3 to 72 as a fault and raises zq_timeout without loading the
codes. Good references calibrate to 7 at ff and up to 64 at ss with mismatch (the zq mismatch runs), and
the crossed corners land between the two, so the range leaves at least four codes on either side. With
the fix the case raises the time-out again and the logic bench prints failures = 0.

## Fault no longer caught

The code range also times out an open or high reference when the first compare is taken as a change,
the planted fault zq_change_at_first_compare, only later. The logic bench therefore saw no failure on the
patched copy in the clean-clone `.ci/run` of bdf9bd0. The zq cases now check that a reference which
starts the comparator in its end state times out before the chopped pass, which the patched copy fails
in two cases.

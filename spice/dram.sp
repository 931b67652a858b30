* DRAM end of the DQ and DQS channels (testbench part, not a slice block)

* DQ
* Until read_at the pin terminates the bus with rterm to vddq (write). Over the following ramp the
* termination fades out and a rdrive Thevenin driver behind the drive node fades in (read). From
* release_at the driver fades out over the same ramp and the pin is left open, as a DRAM leaves its
* bus after a read, so only the controller's termination holds it. The drive node is a testbench PWL
* source at 0 or vddq with real edges. Both resistors are conductance ramps with a 1 nS floor, so
* neither is ever open and the solver sees no step.
.subckt dram_dq pad drive vddq read_at=1 release_at=1 ramp=200p rterm=60 rdrive=40
Rterm pad vddq r={1/(1n + max(0, min(1, (read_at + ramp - time)/ramp))/rterm)}
Rdrive pad drive r={1/(1n + max(0, min(min(1, (time - read_at)/ramp), (release_at + ramp - time)/ramp))/rdrive)}
.ends dram_dq

* DQS
.subckt dram_dqs pad_t pad_c drive_t drive_c vddq read_at=1 release_at=1 ramp=200p rterm=60 rdrive=40
Xtrue pad_t drive_t vddq dram_dq read_at={read_at} release_at={release_at} ramp={ramp} rterm={rterm} rdrive={rdrive}
Xcomplement pad_c drive_c vddq dram_dq read_at={read_at} release_at={release_at} ramp={ramp} rterm={rterm} rdrive={rdrive}
.ends dram_dqs

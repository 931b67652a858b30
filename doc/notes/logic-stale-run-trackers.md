# Logic: run trackers carried into the next coarse setting

read_centring cleared its per-alignment run trackers at the start of each centre-row sweep, but not
after the last one. When alignment 2 had a run at one coarse setting, its tracker still held that
run when the next coarse setting's sweep began, so Vref row 0 of that setting would count as passing
at alignment 2. The Vref centre of that alignment would then fall midway between row 0 and the eye,
and its centre-row sweep could miss the eye. A second training would start from the trackers of the
first in the same way.

No case showed it, because the winning candidate lay at coarse 0 or at another alignment in all of
them; it was found by reading the code. The trackers are now cleared before each coarse sweep and at
the start of a training, and read_late_eye_coarse1, whose only closed run lies at coarse 1, was added.

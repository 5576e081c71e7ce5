sokfoldslope zero-current short frame
* ---------------------------------------------------------------------------
* zero_frame.sp  one zero-current short frame, count and residue
* ---------------------------------------------------------------------------

* The residue (vint - vth at the last comparison) is printed beside the
* count, so that mismatch samples with equal counts still differ.

.param sensor_current=0
.include analog/core.sp
* The schematic top with its wire estimates, made by make netlists
.include build/bench/sokfoldslope.sp
.include bench/frame_circuit.cir
.end

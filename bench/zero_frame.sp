sokfoldslope zero-current short frame
* ---------------------------------------------------------------------------
* zero_frame.sp  one zero-current short frame, count and residue
* ---------------------------------------------------------------------------

* The residue (vint - vth at the last comparison) is printed beside the
* count, so that mismatch samples with equal counts still differ.

.param sensor_current=0
.include analog/core.sp
.include analog/sokfoldslope.sp
.include bench/frame_circuit.cir
.end

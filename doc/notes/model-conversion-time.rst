Model conversion time
=====================

The first conversion testbench waited for done by testing it after each
rising clock edge. done is a registered output and changes in the same time
step, after the testbench had already tested it, so every conversion read one
clock long (33,242 clocks for the nominal 5 nA conversion instead of 33,241).
The testbench now waits on done itself, and the time runs from the edge that
samples start to the edge that raises done.

The same testbench first checked that every conversion saw 64 falls of up. A
fold whose charge leaves vint below vth has no down-clock, so up stays high
into the next fold and falls fewer times. This happened in the short frame at
zero current for some align voltages, and the check failed a good
conversion. The testbench now prints the sequencer's own fold total at done,
which must equal FOLDS unless the conversion ended over range. The residual
charge is still added only at a fall of up, because a fold with no
down-clock switches nothing.

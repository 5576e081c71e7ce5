Result lost with start held high
================================

The sequencer cleared count as it left IDLE or DONE and lowered done at the
same edge. A host that held start high until it saw done, or tied it high to
convert back to back, therefore had the result for one clock only, and the
logic testbench checked exactly that (count 0 after one clock of DONE). A
host that sampled done any later read a cleared or partial count.

The sequencer now counts into an internal total, which start clears, and
copies it into count at the edge that ends the conversion, together with
the rise of done. count holds until the next conversion ends. The ports and
the order of the d_cosim vectors are unchanged, and every reader of count
(the frame decks, the model's conversion testbench and the logic testbench)
reads it at or after the rise of done, where it has the same value as
before.

Two slips in the first version of the new cases were found by their own
failures in ``signoff sim signoff/sokfoldslope.toml logic_bench``:

* The case with start held high read the previous result, because the
  sequencer was still in DONE when start rose, so the wait for done
  returned at once. The case now waits one clock before it waits for done.
* The lowest and highest count seen during a conversion were kept in
  signed integers and compared with the unsigned count, so the initial
  value of -1 compared as the largest number and the highest count stayed
  at -1. The comparisons now cast count to int.

The planted fault that clears count at start makes logic_bench fail with
190,084 failures. The first is in the short sweep, where count fell from
1 to 0 as the second conversion started.

Unknown outputs in Icarus
=========================

The first run of the logic testbench reported a failure on every clock of
both sequencers, each an "unknown output" whose printed values were all 0 or
1. Icarus 13 returns the right value for ``$isunknown`` on its own, but the
result is wrong once it is used inside a larger expression. In a small test
on known signals, ``$isunknown(x) == 0``, ``1'b1 && !$isunknown(x)`` and a
negated ``$isunknown(x)`` passed to a function beside a ``$sformatf`` message
all came out false.

Both logic testbenches now find unknown outputs with a reduction XOR,
``(^{up, dn, rst, done, count}) === 1'bx``, which is x for any x or z bit.
The reset test was checked against a copy of the sequencer without the reset
of count: it reported ``unknown_outputs = 5``, one for each clock from the
release of reset to the first start.

The same first run also checked the outputs at the clocks before the
testbench had driven rst_n at all, because the checker took an unknown rst_n
as released. The checker now waits for rst_n to be exactly 1.

Comparator testbench measured nothing at first
==============================================

The first version of the comparator transient testbench reported no wrong
decision and a delay of 0 ns for a circuit that was deciding wrongly. Two
faults of the control script caused it. The command
``compose overdrive values 0.5 -0.5 ...`` reads ``0.5 -0.5`` as a
subtraction, so the expected signs were wrong, and vectors made before
``run`` and ``linearize`` are not visible in the plot that those commands
create, so the loops ran zero times.

Negative values are now written in parentheses, every vector that the loops
read is made after ``linearize``, and a run with no toggling cycle fails. The
``meas`` commands were replaced by vector arithmetic, because each ``meas``
also prints a line of the form that is read as a figure.

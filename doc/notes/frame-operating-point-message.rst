Frame operating-point message
=============================

At ff_70C_1v89 on the schematic the frame deck stopped with "echo: too many
args" instead of its own message, because ngspice does not expand an indexed
expression such as ``$&v(we)[0]`` inside echo. The check itself worked (WE at
0.73 V, more than 0.1 V from Vpol). The value is now copied to a vector
first, so the deck names WE in its message.

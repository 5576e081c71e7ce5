d_cosim port order
==================

The Icarus side of d_cosim maps the node list of the XSPICE instance onto the
wrapper's vectors from the most significant bit down, so the first node of
the list is bit 3 of ``digital_in`` and bit 19 of ``digital_out``. A node list
written from bit 0 up, as first drafted, connects clk to comp and the count
bits in reverse. The frame decks list the nodes in that order
(``[clk rst_n start comp]`` for ``{clk, rst_n, start, comp}``), and the
whole-circuit frame on the schematic at tt_27C_1v80 gives the expected zero-current count of 3.

Sizing comments of the reference
================================

Two size comments in the reference were wrong. The pedestal mirror was said to
be five units of 1 nA against twelve in series, for 100 pA. Five diodes in
parallel against twelve in series is 60:1, which gives 83 pA by geometry. potentiostat_dc
measures 99 pA at ss_0C_1v71 and 103 pA at tt_27C_1v80. The excess over the
geometry is drain-induced barrier lowering: the output stack's drain sits at WE
(0.6 V) and the diode's at about 0.46 V. The bias resistor was called 150 kohm and
3 x 50 kohm, but it is three 42 kohm units, 126 kohm, which sets the cascode
gates about 0.13 V below the mirror gates (0.137 V in an operating point of
potentiostat_dc at ss_0C_1v71 on the schematic). The comments were corrected
and the sizes kept.

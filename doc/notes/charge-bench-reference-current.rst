Charge testbench reference current
==================================

The first sequential charge runs on the schematic gave a residual of 1.57 fC per fold at
tt_27C_1v80 and 6.8 fC at ff_70C_1v89, nearly the same at 0, 2.5 and 5 nA.
The ideal charge took the pass current as the sensor source plus the
pedestal, but the pass device also carries the 100 Gohm of the sensor model
(6 to 7 pA) and the leakage of the junctions on WE and inside the pass stack
(about 19 pA at ff_70C_1v89). A scratch operating point at ff_70C_1v89 showed
134.8 pA in the pass device against 108.6 pA of pedestal.

The testbench now takes the pass current from an ammeter at the operating
point, where isns is on dump, and refers the fold charge to it. A change of
the pass current while isns is on sum still reaches the residual. At
ff_70C_1v89 the residual is now 0.15 fC with a spread of 0.053 fC.

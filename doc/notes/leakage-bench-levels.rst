Leakage testbench levels and runtime
====================================

The leakage testbench took vcm and dump from ideal sources through 50 kohm
and gave every core its own ideal bias current, so it saw neither the
divider's levels nor the integrator's offset under mismatch. It now takes
both levels, Iref and the integrator bias from the reference block, fed with
1 uA through 100 Mohm, and isns from the schematic potentiostat with the
sensor model at 5 nA. At hold both currents flow into dump, as in the
converter.

With a reference and potentiostat for each of the five vint levels and the
scale check, one transient at ff_70C_1v89 ran for 17 minutes without
finishing and was stopped. At gmin 1e-15 and abstol 1e-16 the six copies
needed about 30 Newton iterations a time point and 1,900 time points in the
first 10 us, while one copy with the scale check takes 577 time points for
the whole 260 us. The five levels now run one after the other on one core
(alterparam and reset), which also keeps each level on the same mismatch
draw. A run takes 19 s at ff_70C_1v89.

The nominal figure is unchanged at 4.96 fA on the schematic at ff_70C_1v89
(``signoff sim signoff/sokfoldslope.toml leakage --corner ff_70C_1v89``).

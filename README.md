# sokfoldslope

sokfoldslope is a folded dual-slope current-to-digital converter for
amperometric glucose sensors, built on SKY130 at 1.8 V. It holds the working
electrode at Vpol = 0.6 V and converts 0 to 5 nA of anodic current to a count
of 2^14 (Is + Iped) / Iref within 34 ms. The ramps of one dual-slope
integration are folded into 64 up/down cycles on a 2 pF MIM capacitor, and the
integrator is never reset between folds, so each residue carries into the next
fold and only the last comparison reaches the count.

## 1 Block diagram

The analog blocks are hand-written SPICE subcircuits under `analog/`. The fold
sequencer and counter are SystemVerilog under `rtl/` and run inside ngspice
through d_cosim.

```
            +--------------+ isns  +------------------- core ------------------+
 vpol ----->| potentiostat |------>|  bridge  --sum-->  integrator --> out --+ |
 sensor --->|  OTA_P, pass |       |  S1..S4,            (folded      |  bot | |
    (we) <--|              |  iref |  reset T-switch      cascode)   2 pF    | |
            +--------------+   +-->|                                  +------+-+--> vint
 ibias ---->| reference    |---+   +---------------------------------------------+    |
            | 5 nA mirror, | vcm, dump, vth                                          v
            | pedestal,    |------------------------------------------> comparator (preamp,
            | divider      |                                            StrongARM, SR latch)
            +--------------+                                                     | comp
                                    up, dn, rst   +----------------+             |
                    switch drivers <--------------| fold_sequencer |<------------+
                    (kit cells)                   | count[15:0]    |--> count, done
                                          clk --->+----------------+
```

## 2 Results

The table gives the main figures. The core (integrator, bridge, reset
switch, capacitors and vcm filter), the reference and the comparator are
drawn, and every run below simulates their extracted netlists. The
potentiostat is a schematic with junction areas and estimated wire loads.
Figures are at tt_27C_1v80
unless the row says otherwise, from the run named in its last column. The
sokfoldslope datasheet, section 5, has all corners.

| Figure | Value | Limit | Source, run |
|---|---|---|---|
| Short frame error at 4 nA | -0.84 LSB | ±2 LSB | extracted core and comparator, gmin 1e-15, `signoff sim signoff/sokfoldslope.toml frame --corner tt_27C_1v80 --at isens=4e-9 -j 2` |
| Short frame error at ss_0C_1v71 and ff_70C_1v89, 1 and 4 nA | +0.26, +0.05; +0.08, +0.34 LSB | ±3 LSB | extracted core, `make test` in CI on a clean clone, same command at each corner |
| Supply current | 29.7 uA | 60 uA | extracted core and comparator, frame as above |
| Zero-current short frame, 10 mismatch samples | 2 to 3 | 1 or more | extracted core and comparator, gmin 1e-15, `signoff sim ... zero_frame --corner tt_27C_1v80 -j 2` |
| Threshold noise, 30 Hz to 1 MHz (.noise estimate) | 0.168 mV rms | 0.6 mV | extracted core, `signoff sim ... noise --corner tt_27C_1v80` |
| Residual charge and its spread, 5 mismatch samples | at most 0.236 fC, 0.032 fC | 1 fC, 0.1 fC | extracted core, `signoff sim ... charge --corner tt_27C_1v80 -j 2 --samples 5` |
| Integrator OTA gain, phase margin at ss_0C_1v71 | 72.6 dB, 70.7 deg | 60 dB, 60 deg | extracted core, `signoff sim ... integrator_ac --corner ss_0C_1v71` |
| Integrator loop phase margin | 57.1 deg | 45 deg | extracted core, `signoff sim ... integrator_loop --corner tt_27C_1v80` |
| Leakage into sum at ff_70C_1v89, 10 mismatch samples | at most 62.0 fA | 100 fA | extracted core, `signoff sim ... leakage --corner ff_70C_1v89 -j 2 --samples 10` |
| Potentiostat phase margin, worst corner | 103.5 deg | 45 deg | schematic, `signoff sim ... potentiostat_ac --corner ss_0C_1v71` |
| Potentiostat excess isns noise in the count at 2.5 nA (.noise estimate) | 0.298 LSB rms | 0.40 LSB (own share) | schematic, potentiostat_ac at tt_27C_1v80 |
| WE error over 0.1 to 5 nA, worst corner | 30.6 mV | 50 mV (own row) | schematic, `signoff sim ... potentiostat_dc --corner ff_70C_1v89` |
| INL of a full conversion, 0 to 5 nA, ss_0C_1v71 | 0.875 LSB | 2 LSB | model, `signoff sim ... model --corner ss_0C_1v71` |
| Code noise at 2.5 nA, 64 conversions, ss_0C_1v71 | 0.845 LSB rms | 1.2 LSB (0.9 stretch) | model, same run |
| Conversion time at 5 nA, worst Iref, pedestal and align over corners and mismatch | 33.62 ms | 34 ms | model, same run |
| Short frame codes, model against transistors | 1 LSB | 1 LSB | model and extracted core, `signoff sim ... model_frame --corner tt_27C_1v80` |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus, `make logic` |
| Route violations, worst slack at slow and fast Liberty | 0, 1.276 ns, 0.251 ns | 0, 0 ns, 0 ns | stock OpenROAD flow, `signoff sim ... logic_flow -j 1` |
| Comparator wrong decisions, delay, worst corner | 0, 101.2 ns | 0, 250 ns (own rows) | extracted comparator, `signoff run signoff/comparator.toml -j 2` |

Every row of the specification is met, and `signoff/pending` is empty. The
datasheet gives the figures at every corner, the model's parameters and
noise by source, and the reason for each design choice.

## 3 Use

Two commands are needed on a machine with the kit under `$PDK_ROOT`, ngspice
45 with d_cosim, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`:

| Command | What it does |
|---|---|
| `make sim` | one short frame (2 folds of 64 up-clocks) at 4 nA, typical corner, on transistors, printing each frame as it starts and ends, then both counts, the ideal and the error (5 to 11 minutes) |
| `make test` | builds the drawn core and comparator, runs the unit tests, then `signoff run` on each configuration in `signoff/`, then the pending list |

The project needs the sign-off command `signoff`, which judges every row of
the specification from the project's benches. Only a run whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failure stands in `signoff/pending` with its reason, and CI passes on it.

Other targets are `make logic` (the sequencer's testbench, reset test and
flow), `make plots` (the datasheet's plots from fresh runs, which needs
matplotlib), `make layout-picture` and `make settling`.

## 4 Files

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block: potentiostat, reference, bridge, integrator, core, comparator, and the analog top `sokfoldslope` |
| `layout/` | Magic Tcl scripts of the drawn core, reference and comparator (`make layout`), their shared helpers, and the script of their pictures |
| `rtl/` | `fold_sequencer` and its d_cosim wrapper |
| `model/` | real-number model of the analog path and its conversion testbench |
| `flow/` | the sequencer's design for the stock OpenROAD flow |
| `bench/` | ngspice decks, one a bench, deck bodies of the command benches, and the sequencer's testbenches under `bench/logic/` |
| `scripts/` | command benches (frame, model, model_frame, logic), their arithmetic, and the plot scripts |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | unit tests of the benches' arithmetic, test inputs under `tests/cases/`, and planted faults under `tests/faults/` |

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
switch, capacitors and vcm filter), the reference, the comparator and the
potentiostat are drawn, and every transistor run below simulates their
extracted netlists; the kit's driver cells come from the kit's SPICE. Every
figure comes from one run of `make test` by `.ci/run` on a clean clone
(commit 8df59c6), at tt_27C_1v80 unless the row says otherwise. The
sokfoldslope datasheet, section 5, has all corners.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Short frame error at 1 and 4 nA | +1.00, +0.99 LSB | ±2 LSB | frame, transistors |
| Short frame error at ss_0C_1v71 and ff_70C_1v89, 1 and 4 nA | +0.65, +0.62; +0.39, +0.56 LSB | ±3 LSB | frame, transistors |
| Supply current | 29.8 uA | 60 uA | frame, transistors |
| Zero-current short frame, 10 mismatch samples | 2 to 3 | 1 or more | zero_frame, transistors |
| Threshold noise, 30 Hz to 1 MHz (.noise estimate) | 0.168 mV rms | 0.6 mV | noise |
| Residual charge and its spread, worst of 5 mismatch samples at 3 corners | 0.217 fC, 0.055 fC | 1 fC, 0.1 fC | charge |
| Integrator OTA gain, phase margin at ss_0C_1v71 | 72.5 dB, 70.9 deg | 60 dB, 60 deg | integrator_ac |
| Integrator loop phase margin, worst corner | 55.6 deg | 45 deg | integrator_loop |
| Leakage into sum at ff_70C_1v89, 10 mismatch samples | at most 56.6 fA | 100 fA | leakage |
| Potentiostat phase margin, worst corner | 102.8 deg | 45 deg | potentiostat_ac |
| Potentiostat excess isns noise in the count at 2.5 nA, worst corner, noiseless ibias and vpol (.noise estimate) | 0.378 LSB rms | 0.40 LSB (own share) | potentiostat_ac |
| Count error of a 1 mV vdd step during a conversion, worst corner | 0.52 LSB | 1 LSB (own row) | supply_step |
| WE error over 0.1 to 5 nA, worst corner | 26.0 mV | 50 mV (own row) | potentiostat_dc |
| INL of a full conversion, 0 to 5 nA, ss_0C_1v71 | 0.85 LSB | 2 LSB | model |
| Code noise at 2.5 nA, 64 conversions, ss_0C_1v71, with a noiseless ibias and vpol | 0.881 LSB rms | 1.2 LSB (0.9 stretch) | model |
| Conversion time at 5 nA, Iref at mean - 3 sigma of 30 samples a corner with ibias 2 % low, worst pedestal and align | 33.08 ms | 34 ms | model |
| Largest code at 5 nA, same case | 16,144 | 16,383 (own row) | model |
| Short frame codes, model against transistors | 0 LSB | 1 LSB | model_frame |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic_bench, logic_reset (Icarus) |
| Route violations, worst slack at slow and fast Liberty | 0, 1.276 ns, 0.251 ns | 0, 0 ns, 0 ns | logic_flow (stock OpenROAD flow) |

The whole run took 26.6 minutes on eight cores and 3.3 hours of CPU time
(user and system time of `.ci/run`). The transistor frames take most of
it. They run at ngspice's default truncation tolerance, which XSPICE devices
would otherwise tighten sevenfold, and a sign-off run takes the two frames
of a pair one after the other, so that the machine carries about one
simulation a core (the design note on the frame testbench's runtime).

Every row of the specification is met, and `signoff/pending` is empty. The
datasheet gives the figures at every corner, the model's parameters and
noise by source, and the reason for each design choice.

The drawn blocks each have a configuration of their own, which checks DRC,
LVS and one row on the extracted block at the three corners. The table gives
their figures from the same run (`signoff run signoff/NAME.toml` in `make
test`).

| Block | Area | Devices matched by LVS | Own row, worst corner |
|---|---|---|---|
| core | 41,451 um2 | 35 | integrator loop phase margin 55.4 deg (45 deg) |
| reference | 105,017 um2 | 151 | Iref at mean - 3 sigma of 30 samples, ibias 2 % low: 5.095 nA (5.0003 nA) |
| comparator | 5,799 um2 | 41 | 0 wrong decisions (0), delay 40.2 ns (250 ns) |
| potentiostat | 187,106 um2 | 118 | WE error of the block alone 26.6 mV (50 mV) |

The analog macro places the drawn core, reference, comparator and
potentiostat and the kit's driver cells, and has a configuration of its own,
`signoff/sokfoldslope_top.toml`, which checks DRC, LVS against the schematic
top, the LEF abstract and one short frame pair at 4 nA and tt_27C_1v80 on the
whole extracted macro. In the same run it ended with SIGNOFF PASS in 6.6
minutes. The macro measures 787.3 by 835.1 um, LVS matches 375 devices, and
the frame had an error of -0.012 LSB (±2 LSB). The datasheet, section 9.1,
has its pins and areas.

## 3 Use

Two commands are needed on a machine with the kit under `$PDK_ROOT`, ngspice
45 with d_cosim, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`:

| Command | What it does |
|---|---|
| `make sim` | one short frame (2 folds of 64 up-clocks) at 4 nA, typical corner, on transistors, printing each frame as it starts and ends, then both counts, the ideal and the error (5.3 minutes on a clean clone of commit 8df59c6, the two frames at once on a machine otherwise idle; error +0.99 LSB) |
| `make test` | builds the sequencer's models, the drawn core, reference, comparator and potentiostat and the macro that holds them, and runs the unit tests, then starts `signoff run` on the converter's configuration with every core, and beside it runs the other configurations in `signoff/` one after another with two jobs each (`scripts/signoff_all.sh`). Each run logs to `build/test/NAME.log`, and once all have ended the logs are printed whole in name order, each after a line with its exit status and wall time, followed by the pending list. It fails if any configuration fails |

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
| `layout/` | Magic Tcl scripts of the drawn core, reference and comparator and of the analog macro that places them (`make layout`), their shared helpers, and the script of their pictures |
| `rtl/` | `fold_sequencer` and its d_cosim wrapper |
| `model/` | real-number model of the analog path and its conversion testbench |
| `flow/` | the sequencer's design for the stock OpenROAD flow |
| `bench/` | ngspice decks, one a bench, deck bodies of the command benches, the wire estimates of the schematic top, and the sequencer's testbenches under `bench/logic/` |
| `scripts/` | command benches (frame, model, model_frame, logic), their arithmetic, the plot scripts, and the runner of every sign-off configuration that `make test` calls |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | unit tests of the benches' arithmetic, test inputs under `tests/cases/`, and planted faults under `tests/faults/` |

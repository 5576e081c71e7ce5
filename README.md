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

The table gives the main figures of the first circuit. Every figure comes
from the schematic (junction areas and estimated wire loads, no layout), at
tt_27C_1v80 unless the row says otherwise, from the run named in its last
column. The sokfoldslope datasheet, section 5, has all corners.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Short frame error at 1 nA and 4 nA | +0.68, +0.70 LSB | ±2 LSB | `signoff sim signoff/sokfoldslope.toml frame --corner tt_27C_1v80 --at isens=1e-9,4e-9` |
| Short frame error at ss_0C_1v71 | +0.26, +0.05 LSB | ±3 LSB | same, `--corner ss_0C_1v71` |
| Supply current | 27.5 uA | 60 uA | frame, as above |
| Zero-current short frame, 10 mismatch samples | 3 to 4 | 1 or more | `signoff sim signoff/sokfoldslope.toml zero_frame --corner tt_27C_1v80` |
| Threshold noise, 30 Hz to 1 MHz (.noise estimate) | 0.150 mV rms | 0.6 mV | `signoff sim ... noise --corner tt_27C_1v80` |
| Residual charge per fold, spread over 0 to 5 nA | 0.080 fC, 0.071 fC | 1 fC, 0.1 fC | `signoff sim ... charge --corner tt_27C_1v80` |
| Integrator OTA gain, phase margin at ss_0C_1v71 | 64.1 dB, 85.5 deg | 60 dB, 60 deg | `signoff sim ... integrator_ac --corner ss_0C_1v71` |
| Integrator loop phase margin | 58.7 deg | 45 deg | `signoff sim ... integrator_loop --corner tt_27C_1v80` |
| Leakage into sum at ff_70C_1v89 | 4.96 fA | 100 fA | `signoff sim ... leakage --corner ff_70C_1v89` |
| Potentiostat phase margin | 108.4 deg; no crossover at ff_70C_1v89 | 45 deg | `signoff sim ... potentiostat_ac --corner tt_27C_1v80` |
| isns noise in the count at 2.5 nA (.noise estimate) | 1.19 LSB rms | 0.40 LSB (own share) | potentiostat_ac, as above |

Figures not met stand in `signoff/pending` with their reasons, together with
the parts not built yet: the model of full conversions, the logic bench,
reset test and flow, the drawn core and the planted faults.

## 3 Use

Two commands are needed on a machine with the kit under `$PDK_ROOT`, ngspice
45 with d_cosim and Icarus Verilog:

| Command | What it does |
|---|---|
| `make sim` | one short frame (2 folds of 64 up-clocks) at 4 nA, typical corner, on transistors, printing both counts, the ideal and the error |
| `make test` | unit tests, then `signoff run` on each configuration in `signoff/`, then the pending list |

The project needs the sign-off command `signoff`, which judges every row of
the specification from the project's benches. Only a run whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failure stands in `signoff/pending` with its reason, and CI passes on it.

## 4 Files

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block: potentiostat, reference, bridge, integrator, core, comparator, and the analog top `sokfoldslope` |
| `rtl/` | `fold_sequencer` and its d_cosim wrapper |
| `bench/` | ngspice decks, one a bench, and the shared frame circuit |
| `scripts/` | the frame command bench and its arithmetic |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | unit tests of the frame arithmetic |

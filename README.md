# hakpuf

hakpuf is a 256-bit power-up physically unclonable function macro for SKY130
microcontrollers, designed at transistor level for ngspice 45. Sixteen words
of sixteen 4T keeper cells sit on their own rail, VPUF, which a slew-limited
PMOS header ramps for each identity read and an NMOS discharge returns to
ground afterwards. Each cell settles to a state set by its own mismatch, and
the macro reads the 16 words out over precharged single-ended bitlines.
Between reads the rail and every storage node are clamped to ground, so no
charge survives from one power-up to the next.

## 1 Block diagram

The macro is built from four blocks around the keeper cell, as shown below.

```
 PWR --> hakpuf_ramp --HG--> +---------------- hakpuf_core ----------------+
         (Miller ramp,  DIS->| header MPH, rail discharge MND              |
          HON, WAKE) <-VPUF--| 16 x 16 hakpuf_cell                         |
                             +---------------------------------------------+
 A[3:0] --> hakpuf_decoder --WL[15:0]-->       | RBL[15:0]
              ^ WLEN                           v
 CLK, REN --> hakpuf_readout (phases, precharge, skewed sense, latches) --> DOUT[15:0]
 WAKE <-- hakpuf_ramp
```

| block | file | contents |
|---|---|---|
| hakpuf_cell | `cells/hakpuf_cell.spice` | keeper pair, DIS clamps on Q and QB, read port MR1/MR2 with read-node clamp, matched dummy stack on QB |
| hakpuf_core | `cells/hakpuf_core.spice` | 256 cells, header MPH, rail discharge MND, estimated wire loads (written by `cells/gen_core.py`) |
| hakpuf_ramp | `cells/hakpuf_ramp.spice` | 0.5 pF MIM Miller capacitor, res_high_po-referenced ramp sink, HG pull-down and pull-up, HON latch, DIS driver, WAKE replica |
| hakpuf_decoder | `cells/hakpuf_decoder.spice` | address hold delay, two 2-to-4 predecoders, 16 NAND3 with WLEN, word-line drivers (written by `cells/gen_decoder.py`) |
| hakpuf_readout | `cells/hakpuf_readout.spice` | phase generator (PCHB, WLEN, LE), per column precharge, half-keeper, skewed sense inverter, latch and output buffer (written by `cells/gen_readout.py`) |
| hakpuf | `cells/hakpuf.spice` | top level, connects the blocks |

## 2 Results

Every figure below comes from the schematic (no layout is drawn yet), from
one `signoff run signoff/hakpuf.toml` in a clean clone of commit af3ffe8 on
8 cores, with two mismatch seeds at each corner a row names. The worst value
over those runs is given, with the typical corner's value where the row spans
corners. Rows of the specification that are meant for the extracted array
are judged on the schematic until the layout exists.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| ones_fraction | 40 to 60 % | 47.7 to 49.6 % | 46.5 % (sf) | met, schematic |
| between_class | 40 to 60 % | 49.6 to 50.4 % | | met, schematic (run of 9044fb9; in the run of af3ffe8 one seed ran out of memory, see 3) |
| temperature_distance | at most 8 % | 0.4 to 2.0 % | 2.0 % (tt) | met, schematic; stretch 5 % met |
| supply_distance | at most 5 % | 0 to 0.4 % | 0.4 % (tt) | met, schematic |
| within_class_model | at most 10 % | | | pending, model not built |
| model_agreement | at most 4 pp | | | pending, model not built |
| discharge | at most 100 mV | 0.14 mV | 0.17 mV (fs) | met, schematic |
| energy | at most 240 pJ | 79.9 to 82.4 pJ | | met, schematic (CLK starts 12 cycles before the reads) |
| function_typical | 0 bit errors | 0 | | met, schematic |
| function | 0 bit errors | 0 | 0 | met, schematic |
| ramp_stability | at most 20 mV | 0 mV | 1.2 mV (ss) | met, schematic |
| sequencer and flow rows | | | | pending, sequencer not built |
| first_read_rail (project) | at least 95 % of VDD | 99.98 % | 99.89 % (sf) | met, schematic |
| turn_off_overshoot (project) | at most 50 mV | 9.9 mV | 14.4 mV (fs) | met, schematic |
| ramp_time (project) | 0.5 to 2.0 us | 0.94 to 1.00 us | 0.70 to 1.44 us | met, schematic |
| wake_lead (project) | at least 200 ns | 957 ns | 392 ns (ss) | met, schematic |
| cell_skew (project) | at most 1 mV | | 0.0024 mV (sf) | met, schematic |
| remanence_kick (project) | at most 1 mV | | 3.4e-7 mV (ss) | met, schematic |
| keeper_droop (project) | at most 100 mV | | 32 mV (fs, 85 C) | met, schematic |
| keeper_pull (project) | at most 5 ns | | 0.82 ns (ss) | met, schematic |
| read_phase_gap (project) | at least 0.3 ns | | 0.40 ns (fs) | met, schematic |
| hg_pullup (project) | at most 5 ns | | 4.83 ns (ss) | met, schematic |
| turnon_kick (project) | at most 50 mV | | 28 mV (ff) | met, schematic |

The keeper length is 0.15 um, where the cell bench measured the largest
ratio of offset spread to regeneration noise: 25 at tt, with an offset sigma
of 56 mV and a noise estimate from .noise of about 2 mV. The planted fault
`tests/faults/one_clamp.patch` (QB clamp left out) raises the discharge
residual to about 450 mV at tt and is caught by the discharge row.

CPU time, one thread per run, in the same CI run with eight runs at once:

| run | budget | measured |
|---|---|---|
| one core power-up, tt | | about 133 s (powerup bench, three power-ups in 399 s) |
| one core power-up, ss | 90 s | about 136 s (three power-ups in 407 s, at 25 C) |
| one readout run, tt | | 780 s |
| one readout run, ss | 250 s | 855 s |
| whole CI, 8 cores | 30 minutes | 44 minutes 27 s (eight runs at once), 41 minutes 11 s (six at once, commit 9044fb9) |

The CPU budgets are not met and stand in `signoff/pending`.

## 3 Use

The project needs the machine's `signoff` command (the project's sign-off
tool), ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a run that ends
in `SIGNOFF PASS` is signed off. While rows or parts are open, `signoff run`
ends in `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its
reason.

| command | what it does |
|---|---|
| `make` | one power-up and readout of the macro at typical, seed 1, printing the 256-bit identity, its ones fraction and the energy |
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/`, then the pending list; fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |

Both commands create a Python environment in `build/venv` on first use.
`.ci/run` installs the Debian packages that they need and runs `make test`.
`make test` runs at most six simulations at once, because one core
power-up holds about 2.2 GB and the two-die uniqueness bench about 5 GB;
eight at once ran a 24 GB machine out of memory. On a machine with fewer
cores the sign-off takes correspondingly longer.

## 4 Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file |
| `benches/` | ngspice decks, and the bench fixture `die.spice` |
| `hakpuf/` | Python package: bit strings, distances, ones count and bench figures |
| `signoff/` | configuration, locked limits copy, pending list |
| `doc/` | design review table and design failure notes |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |

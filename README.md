# hakpuf

hakpuf is a 256-bit power-up physically unclonable function macro for SKY130
microcontrollers, designed at transistor level for ngspice 45. Sixteen words
of sixteen 4T keeper cells sit on their own rail, VPUF, which a slew-limited
PMOS header ramps for each identity read and an NMOS discharge returns to
ground afterwards. Each cell settles to a state set by its own mismatch, and
the macro reads the 16 words out over precharged single-ended bitlines.
Between reads the rail and every storage node are clamped to ground, so no
charge survives from one power-up to the next. The array with its header and
discharge is drawn in Magic and simulated as extracted.

## 1 Block diagram

The macro is built from four blocks around the keeper cell, as shown below.

```
 PWR --> hakpuf_ramp --HG--> +---------------- hakpuf_core ----------------+
         (Miller ramp,  DIS->| header MPH, rail discharge MND              |
          HON, WAKE) <-VPUF--| 16 x 16 hakpuf_cell, ring of keeper dummies |
                             +---------------------------------------------+
 A[3:0] --> hakpuf_decoder --WL[15:0]-->       | RBL[15:0]
              ^ WLEN                           v
 CLK, REN --> hakpuf_readout (phases, precharge, skewed sense, latches) --> DOUT[15:0]
 WAKE <-- hakpuf_ramp
```

The blocks and their files are listed in the next table.

| block | file | contents |
|---|---|---|
| hakpuf_cell | `cells/hakpuf_cell.spice` | keeper pair, DIS clamps on Q and QB, read port MR1/MR2 with read-node clamp, matched dummy stack on QB |
| hakpuf_core | `cells/hakpuf_core.spice`, `layout/hakpuf_core.tcl` | 256 cells, header MPH, rail discharge MND, 64 dummy keeper pairs (netlist written by `cells/gen_core.py`, layout drawn by the Magic script) |
| hakpuf_ramp | `cells/hakpuf_ramp.spice` | 0.5 pF MIM Miller capacitor, res_high_po-referenced ramp sink, HG pull-down and pull-up, HON latch, DIS driver, WAKE replica |
| hakpuf_decoder | `cells/hakpuf_decoder.spice` | address hold delay, two 2-to-4 predecoders, 16 NAND3 with WLEN, word-line drivers (written by `cells/gen_decoder.py`) |
| hakpuf_readout | `cells/hakpuf_readout.spice` | phase generator (PCHB, WLEN, LE), per column precharge, half-keeper, skewed sense inverter, latch and output buffer (written by `cells/gen_readout.py`) |
| hakpuf | `cells/hakpuf.spice` | top level, connects the blocks |

The drawn core is 76.4 um by 104.6 um (7,993 um2 against a 15,000 um2
goal), with alternate columns mirrored and a ring of dummy keeper pairs.

![hakpuf_core layout](doc/hakpuf_core.png)

## 2 Results

The results of the sign-off run are given in section 7.

## 3 Use

The project needs the machine's `signoff` command (the project's sign-off
tool), ngspice 45, Magic with the SKY130 kit under `$PDK_ROOT`, netgen and
KLayout. Only a run whose last line is `SIGNOFF PASS` is signed off. While
rows or parts are open, `signoff run` ends in `SIGNOFF OPEN`, and
`signoff/pending` lists each open item with its reason.

The two commands below do all the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | draws the core, then one power-up and readout of the macro at typical, printing the 256-bit identity of seed 1, its ones fraction and the energy |
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/`, then the pending list; fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |

Both create a Python environment in `build/venv` on first use. `.ci/run`
installs the Debian packages that they need and runs `make test`. The runs
outside CI are make targets, listed in the next table with the document that
records their results.

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at ten process, supply and temperature crossings | `doc/crossings.rst` |
| `make readout-schematic` | the readout bench on the schematic core at every corner, seeds 1 and 2 | section 2 |
| `make keeper-sweep` | the keeper width and length on the cell_ratio bench at tt | section 4 |
| `make reset-noise` | seeded clamp reset noise on the extracted array | `doc/reset_noise.rst` |
| `make klu-check` | every deck at tt with and without KLU | section 5 |
| `make layout-png` | the layout plot of the core | `doc/hakpuf_core.png` |

## 4 Keeper size

The keeper pair was chosen on the ratio of its tied-ramp offset spread to
its noise, where the noise is the regeneration noise from .noise at the held
metastable point and the clamps' reset noise, sqrt(kT/C) of both nodes, in
quadrature (an estimate). `make keeper-sweep` runs the cell_ratio bench at
tt, seeds 1 and 2, for each size. The ratios measured are given in the next
table. Points marked as not run were stopped to free memory for other runs.

| W (um) \ L (um) | 0.15 | 0.25 | 0.35 | 0.5 |
|---|---|---|---|---|
| 0.42 | 23.0, 18.5 | 10.4, 4.1 | 9.2, 3.5 | 6.3, not run |
| 0.6 | not run, 18.4 | 6.1, 12.6 | 6.3, 4.1 | 4.8, 7.8 |
| 0.8 | not run, 16.3 | not run, 5.7 | not run | not run, 5.3 |
| 1.0 | not run | not run | not run | not run |

Minimum size, W = 0.42 um and L = 0.15 um, gives the largest ratio with both
seeds. Its offset spread is 53 to 66 mV against 2.0 mV of regeneration noise
and 2.1 mV of reset noise (schematic cell, 1.9 fF nodes), so the cell was
kept as it was. The extracted storage nodes hold 3.3 to 3.6 fF, so the reset
noise of the drawn cell is about a quarter lower than the ratio assumes.

## 5 Simulation cost

The CPU and memory figures below were measured with `/usr/bin/time -v`
around `signoff sim signoff/hakpuf.toml BENCH --corner tt --samples 2 -j 2`,
so two runs went at once, on a machine that was running other simulations
beside them. They are therefore upper figures for the budgets of an
otherwise idle machine.

| run | budget | CPU per run | peak memory |
|---|---|---|---|
| one power-up of the extracted core, to WAKE plus 10 cycles, tt | 45 s | about 89 s (six power-ups in 533 s) | 3.07 GB |
| one readout run, extracted core, tt | 450 s | about 610 s (two runs in 1217 s) | 3.12 GB |
| ramp bench, two power-ups, tt | | about 400 s | 2.70 GB |
| uniqueness, two macros, tt | | about 375 s | 6.19 GB |
| cell_ratio, tt | | about 150 s | 2.5 GB |

`make test` runs as many simulations at once as the free memory allows for
the two uniqueness runs and one macro for every other run (`JOBS` in the
Makefile), which gives four on a 24 GB machine. The missed budgets stand in
`signoff/pending`.

## 6 Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file |
| `layout/` | Magic script of the core and its plot script |
| `benches/` | ngspice decks, command benches and the sweeps run outside CI |
| `hakpuf/` | Python package: bit strings, distances, ones count, bench and cell figures |
| `signoff/` | configurations, locked limits copy, pending list, crossing corners |
| `doc/` | design review, design failures, crossings, reset noise, layout plot |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |

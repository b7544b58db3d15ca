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

RESULTS_TABLE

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

## 4 Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file |
| `benches/` | ngspice decks, and the bench fixture `die.spice` |
| `hakpuf/` | Python package: bit strings, distances, ones count and bench figures |
| `signoff/` | configuration, locked limits copy, pending list |
| `doc/` | design review table and design failure notes |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |

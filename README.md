# hakpuf

hakpuf is a 256-bit power-up physically unclonable function macro for SKY130
microcontrollers, designed at transistor level for ngspice 45. Sixteen words
of sixteen 4T keeper cells sit on their own rail, VPUF, which a slew-limited
PMOS header ramps for each identity read and an NMOS discharge returns to
ground afterwards. Each cell settles to a state set by its own mismatch, and
the macro reads the 16 words out over precharged single-ended bitlines.
Between reads the rail and every storage node are clamped to ground, so no
charge survives from one power-up to the next. The array with its header and
discharge is drawn in Magic and simulated as extracted. A synthesisable
SystemVerilog sequencer (`rtl/hakpuf_seq.sv`) powers the macro up, reads
it, counts the ones and flags a health failure, and a numpy and scipy model
(`hakpuf/model.py`) predicts the distances of repeated power-ups from the
cell benches. The datasheet is `doc/datasheet.rst`.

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
| hakpuf_decoder | `cells/hakpuf_decoder.spice` | address hold delay, two 2-to-4 predecoders, and one word-line subcircuit (NAND3 with WLEN and driver) instanced 16 times |
| hakpuf_readout | `cells/hakpuf_readout.spice` | phase generator (PCHB, WLEN, LE) whose clock REN gates, and one column subcircuit (precharge, half-keeper, sense inverter with a low-threshold pull-up tripping at 0.71 VDD at tt in a DC sweep (`doc/failures.rst`), latch and output buffer) instanced 16 times |
| hakpuf | `cells/hakpuf.spice` | top level, connects the blocks |

The drawn core is 76.4 um by 104.6 um (7,993 um2 against a 15,000 um2
goal), with alternate columns mirrored and a ring of dummy keeper pairs.

![hakpuf_core layout](doc/hakpuf_core.png)

## 2 Results

The figures below come from one `.ci/run` (which runs `make test`) in a
clean clone of commit 2f66354 on an 8-core machine, with two mismatch seeds
at each corner that a row names. Every bench that holds the core simulated
its Magic extraction (capacitance only), and the other blocks their
schematics. signoff labels the rows of the models configuration as met on
the schematic, because the ramp driver, decoder and readout stay schematic.
The source column says whether a figure's bench holds the extracted core,
simulates schematics only, or comes from the model or the RTL.

| row | limit | tt | range | worst (where) | source | status |
|---|---|---|---|---|---|---|
| ones_fraction | at least 40, at most 60 % | 48.44 to 55.08 | 47.656 to 55.078 | 55.078 (tt temp=25 sample 1) | extracted core | met |
| between_class | at least 40, at most 60 % | 49.61 to 50.39 | 49.609 to 50.391 | 50.391 (tt sample 1) | extracted core | met |
| temperature_distance | at most 8 % | 1.172 to 2.734 | 1.1719 to 2.7344 | 2.7344 (tt vdd=1.8 sample 1) | extracted core | met |
| supply_distance | at most 5 % | 0 to 0.3906 | 0 to 1.1719 | 1.1719 (fs temp=25 sample 2) | extracted core | met |
| within_class_model | at most 10 % | 3.432 to 3.621 | 3.1768 to 4.6015 | 4.6015 (fs sample 1) | model | met |
| model_agreement | at most 4 pp | 0.7812 to 1.172 | 0.78125 to 1.1719 | 1.1719 (tt vdd=1.8 sample 2) | extracted core | met |
| discharge | at most 100 mV | 0.0316 to 0.03977 | 0.015151 to 0.041469 | 0.041469 (fs sample 1) | extracted core | met |
| energy | at most 240 pJ | 84.66 to 87.91 | 84.659 to 87.912 | 87.912 (tt sample 1) | extracted core | met |
| function_typical | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core | met |
| function | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core | met |
| ramp_stability | at most 20 mV | 0 to 0.4257 | 0 to 0.85154 | 0.85154 (ss sample 2) | extracted core | met |
| sequencer_bench | at most 0 | 0 | 0 to 0 | 0 (tt) | RTL | met |
| sequencer_reset | at most 0 | 0 | 0 to 0 | 0 (tt) | RTL | met |
| flow_setup_slack | at least 0 ns | 2.959 | 2.9593 to 2.9593 | 2.9593 (tt) | RTL | met |
| flow_hold_slack | at least 0 ns | 0.1556 | 0.1556 to 0.1556 | 0.1556 (tt) | RTL | met |
| flow_violations | at most 0 | 0 | 0 to 0 | 0 (tt) | RTL | met |
| temperature_distance_stretch | at most 5 % | 1.172 to 2.734 | 1.1719 to 2.7344 | 2.7344 (tt vdd=1.8 sample 1) | extracted core | met |
| noise_distance_stretch | at most 2 % | 3.439 to 3.461 | 2.829 to 3.4606 | 3.4606 (tt sample 2) | model | missed (stretch) |
| first_read_rail | at least 95 % | 100 to 100 | 99.894 to 100.01 | 99.894 (sf sample 2) | extracted core | met |
| turn_off_overshoot | at most 50 mV | 0 to 0.469 | 0 to 19.697 | 19.697 (fs sample 1) | extracted core | met |
| ramp_time | at least 0.5, at most 2 us | 0.9393 to 0.97 | 0.7083 to 1.456 | 0.7083 (ff sample 1) | extracted core | met |
| wake_lead | at least 200 ns | 909 to 961.9 | 348.56 to 1253 | 348.56 (ss sample 2) | extracted core | met |
| cell_offset_to_noise | at least 10 | 12.94 to 14.12 | 12.936 to 14.125 | 12.936 (tt sample 1) | schematic | met |
| cell_sign_match | at least 95 % | 100 | 95.312 to 100 | 95.312 (sf sample 1) | schematic | met |
| system_function | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core | met |
| system_count | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core | met |
| system_health | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core | met |
| system_energy | at most 240 pJ | 78.24 to 81.31 | 78.239 to 81.307 | 81.307 (tt sample 1) | extracted core | met |
| agreement_sign_match | at least 95 % | 97.27 to 99.61 | 97.266 to 99.609 | 97.266 (tt vdd=1.8 sample 2) | extracted core | met |
| agreement_flips_missed | at most 4 | 5 to 6 | 5 to 6 | 6 (tt vdd=1.8 sample 1) | extracted core | missed |
| cell_sign_match_array | at least 95 % |  | 96.875 to 100 | 96.875 (sf sample 1) | schematic | met |
| model_ones_fraction | at least 40, at most 60 % | 50.19 to 55.14 | 50.193 to 55.139 | 55.139 (tt sample 2) | model | met |
| cell_held_imbalance | at most 1 mV | 0 | 0 to 0 | 0 (tt sample 1) | schematic | met |
| cell_skew | at most 1 mV | 0.0001213 | 6.0462e-06 to 0.0024289 | 0.0024289 (sf) | schematic | met |
| remanence_kick | at most 1 mV | 4.134e-08 | 2.5192e-08 to 2.9947e-07 | 2.9947e-07 (ss) | schematic | met |
| read_phase_gap | at least 0.3 ns | 0.5674 | 0.3919 to 0.7781 | 0.3919 (fs) | schematic | met |
| bitline_swing | at most 5 ns | 0.4534 | 0.35605 to 0.6682 | 0.6682 (ss) | schematic | met |
| read_path_function | at most 0 | 0 | 0 to 0 | 0 (tt) | schematic | met |
| keeper_droop | at most 100 mV |  | 18.043 to 18.423 | 18.423 (ff temp=85) | schematic | met |
| keeper_hold | at most 0 |  | 0 to 0 | 0 (ff temp=85) | schematic | met |
| keeper_pull | at most 5 ns | 0.4953 | 0.36867 to 0.77557 | 0.77557 (ss) | schematic | met |
| hg_pullup | at most 5 ns | 2.09 to 2.161 | 1.617 to 3.655 | 3.655 (ss sample 1) | extracted core | met |
| hg_undershoot | at most 200 mV | 125.9 to 131.4 | 43.061 to 189.57 | 189.57 (ff sample 1) | extracted core | met |
| turnon_kick | at most 50 mV | 10.19 to 10.53 | 8.6126 to 12.518 | 12.518 (fs sample 2) | extracted core | met |
| wake_release | at most 20 ns | 1.634 to 1.66 | 1.164 to 2.83 | 2.83 (ss sample 2) | extracted core | met |
| wake_second_ramp | at least 95 % | 97.74 to 98.4 | 97.322 to 98.608 | 97.322 (ff sample 1) | extracted core | met |
| ramp_bias_energy | at most 20 pJ | 8.592 to 9.205 | 8.5922 to 9.2055 | 9.2055 (tt sample 2) | extracted core | met |
| ramp_phase_margin | at least 45 deg | 91.22 to 91.57 | 90.709 to 92.779 | 90.709 (ss sample 2) | extracted core | met |
| core_discharge (hakpuf_core) | at most 100 mV | 0.02807 | 0.017351 to 0.028068 | 0.028068 (tt) | extracted core | met |
| core_skew (hakpuf_core) | at most 1 mV | 0.1571 | 0.061909 to 0.22617 | 0.22617 (ss) | extracted core | met |

That run ended in `SIGNOFF OPEN` for `signoff/hakpuf.toml` and in `SIGNOFF
PASS` for `signoff/hakpuf_core.toml`, with exit 0. The one open row is
agreement_flips_missed. Since the drawn cell was balanced, the array flips
10 and 7 cells between temperatures (seeds 1 and 2) where it flipped 3 and
4 before, and the model's tied-ramp offsets flip 4 and 2 of them, so 6 and
5 flips are missed against a limit of 4 (`signoff/pending`). The locked
agreement row, model_agreement, is met at 0.78 to 1.17 points against 4.
core_skew, the drawn cell's systematic offset, is met at 0.16 mV at tt and
0.23 mV at ss after the Q strap and the QB pad were resized
(`doc/failures.rst`). The stretch row noise_distance_stretch is missed at
every corner (2.8 to 3.5 % from the model against 2 %), and is printed
without gating. The four planted faults were caught: the DIS-driver slip
by the discharge row, the doubled keeper PMOS by model_ones_fraction, the
off-time count one short by sequencer_bench, and the missing DIS via by
LVS. The system bench ran the sequencer's RTL through d_cosim with the
whole macro at tt. Its 256 identity bits matched the settled cells for
both seeds, the health flag stayed clear, and it used 78.2 to 81.3 pJ from
PWR rising to 500 ns after PWR falls, against 84.7 to 87.9 pJ composed by
the readout bench.

The readout on the schematic core at every corner (`make readout-schematic
JOBS=6`, seeds 1 and 2, 13 minutes on 8 cores) read every bit correctly at
all five corners. That run was made at commit 08cf47c, before the HG
pull-up was buffered and NEUT added, and was not repeated. Its figures are
given in the next table beside those of the extracted core from the CI
run of commit 9c41d2e, also before the HG follower. signoff reports the energy row as unmeasured at
the four corners where the bench prints no energy, so the target exits 1.

| figure | schematic core, every corner | extracted core, every corner |
|---|---|---|
| bit_errors | 0 | 0 |
| energy_pj (tt) | 92.7 to 94.0 | 110.2 to 114.2 |
| ramp_dip_mv | 0 to 1.39 | 0 to 0.63 |
| vpuf_first_wl_pct | 99.90 to 100.00 | 99.87 to 100.02 |
| peak_off_mv | 4.8 to 16.6 | 0 to 15.6 |
| ramp_us | 0.69 to 1.44 | 0.72 to 1.50 |
| wake_lead_ns | 394 to 1258 | 303 to 1234 |

The drawn core adds about 18 pJ a power-up and readout at tt, most of it in
the 690 fF of DIS wiring and the VPUF wiring. Its 72 fF of DIS-to-VPUF
coupling raised the turn-off overshoot to 63 mV until NEUT in hakpuf_ramp
was added to cancel it (`doc/failures.rst`).

## 3 Use

The project needs the machine's `signoff` command (the project's sign-off
tool), ngspice 45 with its Icarus co-simulation library, Magic with the
SKY130 kit under `$PDK_ROOT`, netgen, KLayout, Icarus Verilog, Verilator,
Yosys and the OpenROAD flow under `$FLOW_HOME`. Only a run whose last line is `SIGNOFF PASS` is signed off. While
rows or parts are open, `signoff run` ends in `SIGNOFF OPEN`, and
`signoff/pending` lists each open item with its reason.

The two commands below do all the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | draws the core, then one power-up and readout of the macro at typical, printing the 256-bit identity of seed 1, its ones fraction and the energy |
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/`, then the pending list; fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |

`make` runs seeds 1 and 2 of the readout at tt side by side, because
signoff draws mismatch two seeds at a time, and shows seed 1. At commit
2f66354 it took 9 min 17 s of wall time and 1,080 s of CPU on 8 cores
while the CI run of section 2 ran beside it, with a peak of 3.14 GB, and
printed identity
f324c2c3a77ec7407d519dfc4be4a6f7ee37b7ac5e1d043c26e4b102b7758ffe, ones
fraction 55.1 % and energy 87.9 pJ.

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
| `make model-repeat` | 10^5 seeded power-ups of drawn dies from the recorded model inputs, beside the closed forms | section 6 |
| `make plots` | the datasheet plots from the last `make test` and `make` | `doc/datasheet.rst` |
| `make sequencer`, `make flow` | the sequencer's Icarus benches and its OpenROAD flow, as signoff runs them | section 2 |

## 4 Keeper size

The keeper pair was chosen on the ratio of its tied-ramp offset spread to
its noise, where the noise is the regeneration noise from .noise at the held
metastable point and the clamps' reset noise, sqrt(kT/C) of both nodes, in
quadrature (an estimate). `make keeper-sweep` runs the cell_ratio bench at
tt, seeds 1 and 2, for each size. The next table gives the ratio of each
size, pooled over the two seeds, from the sweep at commit 6ed237f with the
cell bench's gear integration (`benches/sweep_keeper.py --jobs 8 --out
build/cell/sweep_gear`, every point and seed finished).

| W (um) \ L (um) | 0.15 | 0.25 | 0.35 | 0.5 |
|---|---|---|---|---|
| 0.42 | 14.88 | 11.80 | 10.11 | 8.58 |
| 0.6 | 13.46 | 10.69 | 9.21 | 7.85 |
| 0.8 | 12.77 | 9.89 | 8.72 | 7.69 |
| 1.0 | 12.30 | 9.42 | 8.41 | 7.58 |

Minimum size, W = 0.42 um and L = 0.15 um, gives the largest ratio, and the
ratio falls with both width and length. Its offset spread is 39.9 to
45.2 mV against 1.94 to 2.01 mV of regeneration noise and 2.08 mV of reset
noise (schematic cell, 1.91 fF nodes), so the cell was kept as it was. The
sign match of every point was 95.3 % or more. The extracted storage nodes
hold 3.3 to 3.6 fF, so the reset noise of the drawn cell is about a quarter
lower than the ratio assumes.

An earlier sweep, made before the bench integrated with gear, carried the
trapezoidal ringing of the tie conductance in its offset spreads
(`doc/failures.rst`, tied-ramp offsets) and left several points unrun. It
also chose the minimum size.

## 5 Simulation cost

The CPU and memory figures below were measured with `/usr/bin/time -v`
around `signoff sim signoff/hakpuf.toml BENCH --corner CORNER --samples 2
-j 2`, so two runs went at once, on an 8-core machine that also ran other
simulations. The CPU figure is the user and system time of the whole
command over the runs it made, so it includes the netlist extraction that
each command makes once. Lines marked earlier were measured on another
machine of the same kind before the last release's changes.

| run | budget | CPU per run | peak memory |
|---|---|---|---|
| one power-up of the extracted core, to WAKE plus 10 cycles, tt | 45 s | about 67 s (six power-ups in 404 s, commit a81015a) | 3.08 GB |
| one power-up of the extracted core, to WAKE plus 10 cycles, ss | 70 s | not measured again (about 108 s earlier) | 3.07 GB |
| one readout run, extracted core, tt | 450 s | about 535 s (two runs in 1,073 s, the main job of section 3 at commit 2f66354, with the CI run beside it) | 3.14 GB |
| one readout run, extracted core, ss | 550 s | not measured again (about 430 s earlier, without the second power-up) | 3.11 GB |
| system bench, sequencer RTL with the macro, tt | | about 425 s (two runs in 851 s, commit a81015a) | 3.15 GB |
| cell_ratio, 64 tied cells beside 192 free ones, sf | | about 98 s (two runs in 197 s) | 2.48 GB |
| ramp bench, two power-ups in one run, tt | | about 279 s earlier | 2.70 GB |
| uniqueness, two macros, tt | | about 375 s earlier | 6.19 GB |
| model bench, 64 cells at three temperatures and the noise deck, tt | | about 43 s earlier | 0.66 GB |
| agreement bench, 256 cells free and tied at three temperatures, tt | | about 400 s earlier | 3.08 GB |
| sequencer flow, synthesis to routing and timing | | 414 s earlier | 0.71 GB |

The power-up misses its budget. One power-up is about 1,400 time points
at the 1 ns maximum step, at two to three and a half Newton iterations
each, and every iteration evaluates the 3,330 BSIM4 devices of the core and
those of the other blocks, whose kit models
give each device internal body nodes (about 16,600 equations). The budget
would need a coarser step, which flips late cells (`doc/failures.rst`), or
a cheaper device model than the kit's. KLU is used (section 5.1). Device
bypass (`option bypass=1`) cut the clocked parts of a readout run by a
sixth to a third but not its ramp, and flipped one cell of 512, so it is
not used (`doc/failures.rst`).

`make test` runs as many simulations at once as the free memory allows for
the two uniqueness runs and one macro for every other run (`JOBS` in the
Makefile), which gives four on a 24 GB machine. Six at once ran out of
memory in runs beside each other while the benches were being brought up.

The whole CI run of section 2 (`HOME=$(mktemp -d) /usr/bin/time -v bash
.ci/run` in a clean clone of 2f66354, 8 cores, four simulations at once)
took 1 h 22 min 51 s and 276 CPU-minutes (16,330 s user and 254 s system),
against the 240 CPU-minute budget and the 30-minute aim, and exited 0. For
24 minutes of its 62-minute spec check and part of its faults, other
simulations ran beside it (the keeper and readpath crossings and the main
job), which slows runs through shared memory. The spec check of `signoff/hakpuf.toml` took 3,742 s, its
faults 1,017 s and the whole of `signoff/hakpuf_core.toml` about 3 minutes.
The largest run held 6.21 GB. Summed from the run folders' file times, the
readout runs took 83 minutes, the power-ups 42, the system bench 20, the
discharge and ramp_loop runs 18 each, and the planted DIS-driver fault,
which reruns the discharge row at every corner one run at a time, about
18. Two simulations at once on a 2-core machine would need about 138
minutes, over the 120-minute CI limit. The CI run of commit 05d5689 on an
earlier machine took 288 CPU-minutes. Since then the ramp bench's rows
moved to the readout bench, which now also makes the second power-up, the
read clock runs only around the reads and is gated by REN, and the
cell_ramp deck stops its ramps once the cells have decided
(`doc/failures.rst`). The missed budgets stand in `signoff/pending`.

### 5.1 KLU

Every deck without .noise runs with `option klu`. The figures of the decks
run both ways at tt are compared below, from `signoff sim` of the copies
without KLU that `make klu-check` writes, against the same decks with KLU
(for powerup, temperature and ramp, an earlier sign-off run). These runs
predate the changes of the last release (drawn-cell balance, gated read
clock, readout schedule), except the readout lines, which were run both
ways with `signoff sim` at commit f7bb675, before the read clock was gated.
The uniqueness deck was run without KLU at commit 4fdb41e (the circuits of
2f66354) against the CI run of section 2.

| deck | figure | without KLU | with KLU |
|---|---|---|---|
| skew | skew_mv | 1.2135e-4 | 1.2135e-4 |
| remanence | kick_mv | 5.4e-8 | 4.1e-8 |
| readpath | phase_gap_ns, rbl_swing_ns, bit_errors | 0.5678, 0.42153, 0 | 0.5678, 0.42153, 0 |
| readpath | energy_decoder_pj | 4.279 | 4.257 |
| keeper | droop_10ns_mv (85 C), pull_ns | 27.203, 0.48512 | 27.203, 0.48512 |
| discharge | peak_off_mv, seed 1 and 2 | 44.845, 44.059 | 44.856, 44.056 |
| ramp_loop | phase_margin_deg, seed 1 | 91.1843 | 91.1843 |
| powerup | ones_pct at 1.62, 1.80 and 1.98 V, seeds 1 and 2 | 48.05 to 54.69 | 48.05 to 54.69 |
| powerup | supply_distance_pct | 0 to 0.39 | 0 to 0.39 |
| temperature | distance_pct at -40 and 85 C, seeds 1 and 2 | 0.39 to 1.95 | 0.39 to 1.95 |
| ramp | hg_rise_ns, seeds 1 and 2 | 3.167, 2.993 | 3.167, 2.993 |
| ramp | turnon_kick_mv | 10.158, 10.508 | 10.158, 10.508 |
| ramp | bias_pj | 8.799, 8.687 | 8.802, 8.692 |
| readout | bits that differ, seeds 1 and 2 | 1 of 256, 0 | |
| readout | ones_pct, seeds 1 and 2 | 54.69, 48.44 | 55.08, 48.44 |
| readout | ramp_us, seeds 1 and 2 | 0.9224, 0.9700 | 0.9393, 0.9700 |
| readout | energy_pj, seeds 1 and 2 | 113.683, 109.685 | 113.392, 109.687 |
| readout | bit_errors, seeds 1 and 2 | 0, 0 | 0, 0 |
| uniqueness | bits that differ, both dies, seeds 1 and 2 | 0, 0 | |
| uniqueness | between_pct, seeds 1 and 2 | 50.39, 49.61 | 50.39, 49.61 |
| uniqueness | CPU of both runs | 1,402 s | about 512 s |

Every judged figure of the earlier decks agrees to four digits. In the
readout of seed 1 one cell powers up the other way without KLU, and the
ramp and WAKE times are 1.8 % shorter, a difference of the size that the
ramp bench showed for the same seed between two of its schedules
(`doc/failures.rst`, ramp bench cost). Seed 2 agrees to four digits. The remanence kick differs below
1e-7 mV, where both are numerical noise, and the decoder energy by 0.5 %.
Without KLU the ramp_loop run of seed 2 stopped with a time step too small
at the PWR edge, and the run of seed 1 took 12 minutes of CPU against about
80 s with KLU.

## 6 Model

`hakpuf/model.py` predicts the identity's statistics from three inputs of
the cell benches. The offset x of each cell is its tied-ramp offset,
weighted over its regeneration, plus the release residue, over 64 cells at
25 C, with mean mu and spread sigma. The drift is the change of the same cells' offsets at
-40 and 85 C, with its mean mu_d, spread sigma_d and correlation rho with
the offset. The noise sigma_n is the regeneration noise from .noise at the
held point and the clamps' reset noise in quadrature, an estimate. A cell
with offset x gives a 1 with chance Phi(x / sigma_n), and w = Q(|x| /
sigma_n) is its chance of going against its offset.

| figure | equation |
|---|---|
| ones fraction p | Phi(mu / sqrt(sigma^2 + sigma_n^2)) |
| between-class distance | 2 p (1 - p) |
| within-class distance | mean over x of the chance that a power-up at x and one at x + mu_d + rho sigma_d (x - mu) / sigma differ, the second with noise sqrt(sigma_n^2 + sigma_d^2 (1 - rho^2)) |
| noise-only distance | the same with no drift |
| cells that ever flip in N power-ups | mean over x of 1 - (1 - w)^N - w^N |
| error after a majority of 5 | mean over x of the chance of 3 or more of 5 against the offset |

The tied offset is weighted where the cell decides. With Q - QB = v, the
tie conductance g and the differential node capacitance Cd, a free cell
follows dv/dt = a (v + x) with a = g / Cd where g is positive, so the sign
of its bit is that of the release residue plus the integral of a x
exp(-integral of a) from the clamp release on. Each instant of the tied
ramp therefore counts by a exp(-integral of a), and the tie current over
the conductance is averaged with that weight. Cd is measured in the same
bench, from the tie current of a 1 mV triangle on every tie where the
cells decide (2 ns long, 4 ns in core_skew), and printed as node_cap_ff (1.0 to 1.1 fF on the
schematic cell of the model bench, 2.0 fF on the extracted cell of the
agreement and core_skew benches). The stepped and plain tied ramps are
compared at equal VPUF, because their time steps can drift apart by a
nanosecond along the ramp (`doc/failures.rst`). The rail at the weights'
centre, weighted_rail_v, lies 44 to 55 mV below the rail at which the free
cells reach 50 mV of abs(Q - QB), deciding_rail_v, at tt, ss and ff.

The means over x are taken over N(mu, sigma) by quadrature. mu, sigma and
the drift leave out any cell more than three spreads (from the
interquartile range) from the median offset at 25 C, one or two of 64 in
every run below. Such a cell never flips, but its tie current is far from
linear in the conductance, and its drift of tens of mV would set sigma_d
alone. `within_cells_pct` takes the per-cell form over every cell instead,
as a check.

The CI run of section 2 (commit 2f66354, with the HG follower of
`doc/failures.rst`) gave a within-class distance of 3.2 to 4.6 % and a
noise-only distance of 2.8 to 3.5 % over the corners. The tables below
were made before the HG follower was added.

The `model` bench (`benches/model.sp`, 64 cells with rows 4 to 15 of the
array lumped into one clamp device on DIS and 400 fF on VPUF) runs at every
corner with both seeds in about 45 s of CPU a run. The next table gives its
figures from `signoff sim signoff/hakpuf.toml model --corner CORNER
--samples 2` at commit 10c5318 (schematic cell, model).

| corner | ones (%) | within, -40 and 85 C (%) | noise-only (%) | flip in 1,000 (%) | majority of 5 (%) | sign match (%) | offset to noise |
|---|---|---|---|---|---|---|---|
| tt | 48.5 to 51.2 | 3.6 to 4.3 | 3.6 to 4.3 | 20.7 to 24.4 | 1.4 to 1.6 | 98.4 to 100 | 13.8 to 16.0 |
| ss | 48.5 to 51.2 | 3.3 to 4.3 | 3.2 to 4.3 | 18.5 to 24.5 | 1.2 to 1.6 | 98.4 to 100 | 15.5 to 16.2 |
| ff | 48.6 to 51.3 | 3.7 to 4.8 | 3.6 to 4.3 | 20.6 to 24.5 | 1.4 to 1.6 | 100 | 13.8 to 15.9 |
| sf | 48.4 to 51.3 | 3.6 to 7.8 | 3.3 to 3.9 | 19.0 to 21.9 | 1.3 to 1.5 | 98.4 | 15.0 to 18.0 |
| fs | 48.5 to 51.2 | 3.6 to 4.3 | 3.3 to 4.2 | 18.8 to 24.0 | 1.3 to 1.6 | 98.4 to 100 | 14.2 to 15.8 |

The within-class distance meets its 10 % limit everywhere, 7.8 % at sf
seed 2 (85 C) being the largest. The noise-only distance misses the 2 %
stretch row at every corner: an offset spread about 15 times the noise
leaves 3 to 4 % of cells close enough to zero to follow the noise, and the
keeper sweep (section 4) found no size with a larger ratio. The seeded
transient of `doc/reset_noise.rst`, which carries the reset noise alone,
saw 0.8 to 1.6 % of cells differ from the noise-free power-up on the
extracted array.

`make model-repeat` draws eight dies of 256 cells for each recorded input
(`benches/model_inputs.csv`, from the runs above) and powers each up 10^5
times with seeded noise, beside the closed forms. It took 57 s. The
closed forms and the draws agree within the draws' sampling error.

| corner | seed | flip in 10^3, closed / drawn (%) | flip in 10^5, closed / drawn (%) | majority of 5 (%) | noise-only (%) |
|---|---|---|---|---|---|
| tt | 1 | 20.7 / 20.4 | 27.7 / 28.2 | 1.38 / 1.47 | 3.63 / 3.81 |
| tt | 2 | 24.4 / 23.3 | 32.6 / 31.3 | 1.63 / 1.59 | 4.31 / 4.05 |
| ss | 1 | 18.5 / 18.4 | 24.8 / 25.5 | 1.23 / 1.21 | 3.24 / 3.13 |
| ss | 2 | 24.5 / 23.2 | 32.7 / 32.6 | 1.64 / 1.54 | 4.31 / 4.01 |
| ff | 1 | 20.6 / 21.7 | 27.6 / 29.2 | 1.37 / 1.59 | 3.61 / 3.92 |
| ff | 2 | 24.5 / 24.6 | 32.7 / 33.9 | 1.64 / 1.63 | 4.32 / 4.29 |
| sf | 1 | 19.0 / 19.2 | 25.5 / 26.2 | 1.26 / 1.44 | 3.34 / 3.67 |
| sf | 2 | 21.9 / 23.8 | 29.4 / 31.5 | 1.46 / 1.65 | 3.86 / 4.39 |
| fs | 1 | 18.8 / 19.5 | 25.3 / 26.2 | 1.25 / 1.36 | 3.30 / 3.57 |
| fs | 2 | 24.0 / 22.9 | 32.0 / 32.0 | 1.60 / 1.25 | 4.23 / 3.76 |

About a quarter of the cells flip at least once in 10^5 power-ups, so the
identity needs a majority vote or error correction. A majority of 5 leaves
1.2 to 1.6 % of bits in error.

## 7 Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file |
| `layout/` | Magic script of the core and its plot script |
| `benches/` | ngspice decks, command benches and the sweeps run outside CI |
| `hakpuf/` | Python package: bit strings, distances, ones count, bench and cell figures, model, system bench |
| `signoff/` | configurations, locked limits copy, pending list, crossing corners |
| `doc/` | datasheet and its plots, design review, design failures, crossings, reset noise |
| `rtl/`, `tb/`, `flow/` | sequencer, its Icarus benches and co-simulation wrapper, its OpenROAD flow |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |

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
          HON, clamp    CLR->| clamps of every cell                        |
          driver, WAKE)<-VPUF| 16 x 16 hakpuf_cell, ring of keeper dummies |
                             +---------------------------------------------+
 A[3:0] --> hakpuf_decoder --WL[15:0]-->       | RBL[15:0]
              ^ WLEN                           v
 CLK, REN --> hakpuf_readout (phases, precharge, skewed sense, latches) --> DOUT[15:0]
 WAKE <-- hakpuf_ramp
```

The blocks and their files are listed in the next table.

| block | file | contents |
|---|---|---|
| hakpuf_cell | `cells/hakpuf_cell.spice` | keeper pair, CLR clamps on Q and QB, read port MR1/MR2 with read-node clamp, matched dummy stack on QB |
| hakpuf_core | `cells/hakpuf_core.spice`, `layout/hakpuf_core.tcl` | 256 cells, header MPH, rail discharge MND, 64 dummy keeper pairs (netlist written by `cells/gen_core.py`, layout drawn by the Magic script) |
| hakpuf_ramp | `cells/hakpuf_ramp.spice` | 0.5 pF MIM Miller capacitor, res_high_po-referenced ramp sink, HG pull-down and pull-up, HON latch, DIS driver, CLR clamp driver, WAKE replica |
| hakpuf_decoder | `cells/hakpuf_decoder.spice` | address hold delay, two 2-to-4 predecoders, and one word-line subcircuit (NAND3 with WLEN and driver) instanced 16 times |
| hakpuf_readout | `cells/hakpuf_readout.spice` | phase generator (PCHB, WLEN, LE) whose clock REN gates, and one column subcircuit (precharge, half-keeper, sense inverter with a low-threshold pull-up tripping at 0.71 VDD at tt in a DC sweep (`doc/failures.rst`), latch and output buffer) instanced 16 times |
| hakpuf | `cells/hakpuf.spice` | top level, connects the blocks |

The drawn core is 77.5 um by 104.6 um (8,108 um2 against a 15,000 um2
goal), with alternate columns mirrored and a ring of dummy keeper pairs.

![hakpuf_core layout](doc/hakpuf_core.png)

## 2 Results

The figures below come from one `.ci/run` (which runs `make test`) in a
clean clone of commit b89916d on an 8-core machine, with two mismatch seeds
at each corner that a row names. Every bench that holds the core simulated
its Magic extraction (capacitance only), and the other blocks their
schematics; the model bench holds schematic cells on the extracted core's
wiring. signoff labels the rows of the models configuration as met on
the schematic, because the ramp driver, decoder and readout stay schematic.
The source column says whether a figure's bench holds the extracted core,
simulates schematics only, or comes from the model or the RTL. The last
two rows are judged by `signoff/hakpuf_core.toml` at tt, ss and ff.

| row | limit | tt | range | worst (where) | source | status |
|---|---|---|---|---|---|---|
| ones_fraction | at least 40, at most 60 % | 45.31 to 49.61 | 44.53 to 50 | 44.531 (fs temp=25 sample 1) | extracted core | met |
| between_class | at least 40, at most 60 % | 48.05 to 51.95 | 48.05 to 51.95 | 48.047 (tt sample 1) | extracted core | met |
| temperature_distance | at most 8 % | 0.3906 to 2.734 | 0.3906 to 2.734 | 2.7344 (tt vdd=1.8 sample 1) | extracted core | met |
| supply_distance | at most 5 % | 0 | 0 to 0.3906 | 0.39062 (ss temp=25 sample 1) | extracted core | met |
| within_class_model | at most 10 % | 3.701 to 4.002 | 3.455 to 4.607 | 4.6071 (ff sample 1) | model, extracted wiring | met |
| model_agreement | at most 4 pp | 0.3906 to 1.562 | 0.3906 to 1.562 | 1.5625 (tt vdd=1.8 sample 1) | extracted core | met |
| discharge | at most 100 mV | 0.04944 to 0.05456 | 0.02983 to 0.08486 | 0.084862 (fs sample 2) | extracted core | met |
| energy | at most 240 pJ | 80.89 to 85.27 | 80.89 to 85.27 | 85.271 (tt sample 2) | extracted core | met |
| function_typical | at most 0 | 0 | 0 | 0 (tt sample 1) | extracted core | met |
| function | at most 0 | 0 | 0 | 0 (tt sample 1) | extracted core | met |
| ramp_stability | at most 20 mV | 0 | 0 to 0.7416 | 0.74159 (ss sample 2) | extracted core | met |
| sequencer_bench | at most 0 | 0 | 0 | 0 (tt) | RTL | met |
| sequencer_reset | at most 0 | 0 | 0 | 0 (tt) | RTL | met |
| flow_setup_slack | at least 0 ns | 2.959 | 2.959 | 2.9593 (tt) | RTL | met |
| flow_hold_slack | at least 0 ns | 0.1556 | 0.1556 | 0.1556 (tt) | RTL | met |
| flow_violations | at most 0 | 0 | 0 | 0 (tt) | RTL | met |
| temperature_distance_stretch | at most 5 % | 0.3906 to 2.734 | 0.3906 to 2.734 | 2.7344 (tt vdd=1.8 sample 1) | extracted core | met (stretch) |
| noise_distance_stretch | at most 2 % | 3.465 to 3.609 | 3.238 to 3.664 | 3.6641 (fs sample 2) | model | missed (stretch) |
| first_read_rail | at least 95 % | 99.83 | 99.66 to 99.92 | 99.655 (sf sample 1) | extracted core | met |
| turn_off_overshoot | at most 50 mV | 16.34 to 21.09 | 7.08 to 33.96 | 33.957 (fs sample 2) | extracted core | met |
| resolved_changes | at most 0 | 0 | 0 | 0 (tt sample 1) | extracted core | met |
| ramp_time | at least 0.5, at most 2 us | 0.9272 to 0.9775 | 0.7058 to 1.454 | 0.70578 (ff sample 1) | extracted core | met |
| wake_lead | at least 200 ns | 212.4 to 216.5 | 201.4 to 218.8 | 201.44 (sf sample 2) | extracted core | met |
| cell_offset_to_noise | at least 10 | 11.87 to 13.66 | 11.87 to 13.66 | 11.873 (tt sample 2) | schematic | met |
| cell_sign_match | at least 95 % | 100 | 98.44 to 100 | 98.438 (sf sample 1) | schematic | met |
| system_function | at most 0 | 0 | 0 | 0 (tt sample 1) | extracted core and RTL | met |
| system_count | at most 0 | 0 | 0 | 0 (tt sample 1) | extracted core and RTL | met |
| system_health | at most 0 | 0 | 0 | 0 (tt sample 1) | extracted core and RTL | met |
| system_energy | at most 240 pJ | 80.54 to 84.27 | 80.54 to 84.27 | 84.268 (tt sample 2) | extracted core and RTL | met |
| agreement_sign_match | at least 95 % | 97.66 to 98.44 | 97.66 to 98.44 | 97.656 (tt vdd=1.8 sample 1) | extracted core | met |
| agreement_flips_missed | at most 4 | 3 to 7 | 3 to 7 | 7 (tt vdd=1.8 sample 1) | extracted core | missed |
| cell_sign_match_array | at least 95 % |  | 95.31 to 98.44 | 95.312 (sf sample 1) | schematic | met |
| model_ones_fraction | at least 40, at most 60 % | 49.17 to 56.31 | 49.17 to 56.31 | 56.309 (tt sample 2) | model | met |
| cell_held_imbalance | at most 1 mV | 0 | 0 | 0 (tt sample 1) | schematic | met |
| cell_skew | at most 1 mV | 0.0001213 | 6.046e-06 to 0.002429 | 0.0024289 (sf) | schematic | met |
| remanence_kick | at most 1 mV | 4.134e-08 | 2.519e-08 to 2.995e-07 | 2.9947e-07 (ss) | schematic | met |
| read_phase_gap | at least 0.3 ns | 0.5674 | 0.3919 to 0.7781 | 0.3919 (fs) | schematic | met |
| bitline_swing | at most 5 ns | 0.4534 | 0.356 to 0.6682 | 0.6682 (ss) | schematic | met |
| read_path_function | at most 0 | 0 | 0 | 0 (tt) | schematic | met |
| keeper_droop | at most 100 mV |  | 18.04 to 18.42 | 18.423 (ff temp=85) | schematic | met |
| keeper_hold | at most 0 |  | 0 | 0 (ff temp=85) | schematic | met |
| keeper_pull | at most 5 ns | 0.4953 | 0.3687 to 0.7756 | 0.77557 (ss) | schematic | met |
| hg_pullup | at most 5 ns | 2.614 to 2.806 | 1.977 to 4.745 | 4.7452 (ss sample 2) | extracted core | met |
| hg_undershoot | at most 200 mV | 5.846 to 5.991 | 0 to 6.863 | 6.8634 (fs sample 1) | extracted core | met |
| turnon_kick | at most 50 mV | 13.43 to 13.94 | 10.7 to 15.6 | 15.598 (fs sample 1) | extracted core | met |
| wake_release | at most 20 ns | 1.731 to 1.837 | 1.183 to 3.467 | 3.4674 (ss sample 2) | extracted core | met |
| wake_second_ramp | at least 95 % | 97.73 to 97.77 | 97.34 to 97.9 | 97.344 (ff sample 1) | extracted core | met |
| dis_hold | at least 90 % | 100 | 100 | 100 (tt) | schematic, lumped core loads | met |
| ramp_bias_energy | at most 20 pJ | 8.659 to 9.065 | 8.659 to 9.065 | 9.0652 (tt sample 2) | extracted core | met |
| ramp_phase_margin | at least 45 deg | 91.29 to 91.51 | 90.47 to 101.4 | 90.473 (ss sample 1) | extracted core | met |
| clamp_release | at most 100 mV | 0.5077 to 12.94 | 0.3379 to 18.59 | 18.588 (fs temp=25 sample 1) | extracted core | met |
| clamp_release_hot | at most 100 mV |  | 7.366 to 21.07 | 21.067 (fs sample 1) | extracted core | met |
| clamp_release_model | at most 100 mV | 1.614 to 11.58 | 1.614 to 16.5 | 16.497 (ff sample 1) | schematic, extracted wiring | met |
| within_model_array | at least 0 pp |  | 1.937 to 3.904 | 1.9366 (ff sample 1) | model and extracted core | met |
| core_discharge | at most 100 mV | 0.006746 | 0.006746 to 0.03187 | 0.031867 (ff) | extracted core | met |
| core_skew | at most 1 mV | 0.2201 | 0.1674 to 0.3175 | 0.3175 (ss) | extracted core | met |

The storage and read-node clamps let go on CLR as PWR rises, while MND
still holds VPUF at ground, so no cell starts to decide while its clamps
let go. CLR passed 5 % of the supply with abs(VPUF) at 0.3 to 21.1 mV and
the largest abs(Q - QB) of any cell at 10.5 to 26.1 mV: rows clamp_release
(powerup bench, every process corner at 1.62 to 1.98 V and 25 C),
clamp_release_hot (within_array bench, ff and fs at -40 to 85 C) and
clamp_release_model (model bench, every corner at -40 to 85 C). The model
bench carries the extracted core's wiring on CLR, DIS and VPUF, read from
the netlist that signoff gives, so within_class_model is judged on the
drawn loads. At ff and fs the extracted array's own distance at -40 and
85 C against 25 C was 0 to 2.34 %, and the model's within-class figure
lay 1.94 to 3.90 points above it (row within_model_array).

That run ended in `SIGNOFF OPEN` for `signoff/hakpuf.toml` and in `SIGNOFF
PASS` for `signoff/hakpuf_core.toml`, with exit 0. The one open row is
agreement_flips_missed. The model takes each cell's tied offset weighted
over its regeneration (section 6), and misses 7 and 3 of the 9 and 3 cells
that the extracted array flips between temperatures (seeds 1 and 2)
against a limit of 4. After three recorded attempts on the offset
extraction (`doc/failures.rst`) the row is out of reach and stands in
`signoff/pending`; its best figure, 5 and 4 of 10 and 7, came with the
clamps let go on DIS, which on the drawn loads misses within_class_model.
The locked agreement row, model_agreement, is met at 0.39 to 1.56 points
against 4. The stretch row noise_distance_stretch is missed at every corner
(3.2 to 3.7 % from the model against 2 %), and is printed without gating.

The readout bench reads from WAKE plus 10 cycles, as the sequencer does,
and ends 50 ns after PWR falls (500 ns at tt for the energy window). At
every corner and seed no cell changed state between the moment every cell
had resolved (abs(Q - QB) above half the supply) and the last read (row
resolved_changes), so the powerup, temperature, uniqueness and agreement
benches end their power-ups at that moment. The turn-off, the sequencer's
least off time of 25 cycles, the second ramp and the Miller loop's phase
margin run on the discharge deck, whose worst margin over the corners is
90.5 deg at ss.

The four planted faults were caught: the DIS-driver slip by row dis_hold
of the short dis_driver bench, the doubled keeper PMOS of the cell's
schematic by model_ones_fraction, the off-time count one short by
sequencer_bench, and the missing CLR via by LVS. The system bench ran the
sequencer's RTL through d_cosim with the whole macro at tt. Its 256
identity bits matched the settled cells for both seeds, the health flag
stayed clear, and it used 80.5 to 84.3 pJ from PWR rising to 500 ns after
PWR falls, against 80.9 to 85.3 pJ composed by the readout bench.

The readout on the schematic core at every corner (`make
readout-schematic`, seeds 1 and 2, run on commit 880fe0d, whose circuits
and decks are those of b89916d) read every bit correctly at all five
corners and exited 0 in 20 min 50 s on 8 cores (3,866 s of CPU), with
nothing else running. It judges the energy at tt and the bits at every
corner, on two benches of one renamed copy of the readout deck
(`signoff/schematic/readout.toml`). Its figures are given in the next
table beside those of the extracted core from the CI run of section 2.

| figure | schematic core, every corner | extracted core, every corner |
|---|---|---|
| bit_errors | 0 | 0 |
| resolved_changes | 0 | 0 |
| energy_pj (tt) | 68.1 to 68.5 | 80.9 to 85.3 |
| ramp_dip_mv | 0 to 1.43 | 0 to 0.74 |
| vpuf_first_wl_pct | 99.67 to 99.89 | 99.66 to 99.92 |
| ramp_us | 0.68 to 1.43 | 0.71 to 1.45 |
| wake_lead_ns | 201.8 to 220.1 | 201.4 to 218.8 |
| turnon_kick_mv | 8.7 to 12.5 | 10.7 to 15.6 |

The drawn core adds 12.4 and 17.2 pJ a power-up and readout at tt (seeds 1
and 2); how that splits between its nets was not measured. Its coupling
into VPUF, now 67.4 fF from CLR, raised the turn-off overshoot to 63 mV,
when it lay on DIS, until NEUT in hakpuf_ramp was added to cancel it
(`doc/failures.rst`).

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
b89916d, with its Python environment already in place and nothing else
running on the 8-core machine, it took 8 min 07 s of wall time and 940 s
of CPU, with a peak of 3.14 GB, and printed identity
a26c6601a4427c1339844448304c0e14bf7fa9364dfd5c0b29ea755f74a25412, ones
fraction 45.3 % and energy 80.9 pJ. The aim is 4 minutes; the best figure,
4 min 28 s, came at commit b5183b9, with the clamps let go on DIS. The
reads take about half of each run; `doc/failures.rst` ("Main job over four
minutes") gives the measured breakdown and the attempts, and the figure
stays in `signoff/pending` as out of reach.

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

The last clean CI run (`HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`
in a clean clone of commit b89916d beside a copy of the shared documents,
8 cores, four simulations at once, nothing else running) exited 0 in
1 h 25 min 18 s and took 323.4 CPU-minutes (19,116 s user and 291 s
system), over the 180 CPU-minute budget (row cpu_budget in
`signoff/pending`). The largest process held 6.23 GB (the two-macro
uniqueness bench). `signoff/hakpuf.toml` ended in SIGNOFF OPEN with spec
51 of 52 in 4,628 s (agreement_flips_missed open as out of reach) and
faults 3 of 3 in 194 s, `signoff/hakpuf_core.toml` in SIGNOFF PASS, and
307 Python tests passed. A 2-core machine as fast would need about
160 minutes with two runs at once, over the 120-minute CI limit.

The ledger gives every bench of that run with its runs, the CPU of one
run and the peak memory of its largest run, sampled every 3 s from its
ngspice processes (the flow from its run folder's file times, from its
command file to its last written file). The last two columns give the CPU
of the same bench in the clean CI runs of commit c7dab7e (clamps let go on
DIS, model bench on 99.8 fF of DIS wiring) and commit 23a994b (an earlier
machine of this workplace, without within_array). The flow, whose inputs
did not change, took 4.5 CPU-minutes against 2.9 at c7dab7e, so part of
the rise is the machine's; the model bench also carries 0.9 pF more
wiring. The model bench starts one more ngspice run for its noise deck,
which takes under a second. The rest, what remains of the total, is the
short runs that the 3 s sampling misses, pytest, the layout, the
extractions, DRC and LVS, the package set-up and signoff itself.

| bench | runs | CPU per run (s) | CPU (min) | peak memory (GB) | c7dab7e: CPU (min) | 23a994b: CPU (min) |
|---|---|---|---|---|---|---|
| readout | 10 | 428 | 71.4 | 3.14 | 63.1 | 42.5 |
| discharge (turn-off, second ramp, ramp loop) | 10 | 386 | 64.3 | 3.14 | 68.0 | 31.7 |
| powerup | 10 | 262 | 43.7 | 3.09 | 36.5 | 21.6 |
| system | 2 | 714 | 23.8 | 3.16 | 19.5 | 13.9 |
| agreement | 2 | 606 | 20.2 | 3.09 | 18.3 | 11.6 |
| within_array (model decks and the temperature deck at ff and fs) | 4 | 238 | 15.9 | 3.17 | 12.3 |  |
| model | 10 | 79 | 13.2 | 0.68 | 9.4 | 4.7 |
| readpath | 5 | 125 | 10.4 | 1.77 | 8.3 | 5.4 |
| temperature | 2 | 282 | 9.4 | 3.17 | 8.5 | 5.0 |
| core_skew (`signoff/hakpuf_core.toml`) | 3 | 170 | 8.5 | 2.71 | 6.4 | 4.3 |
| uniqueness | 2 | 249 | 8.3 | 6.23 | 8.7 | 4.5 |
| cell_ratio | 2 | 168 | 5.6 | 2.49 | 4.2 | 2.8 |
| ramp | 2 | 150 | 5.0 | 2.71 | 4.2 | 3.2 |
| keeper | 7 | 33 | 3.9 | 0.73 | 3.0 | 1.5 |
| flow, its own figure | 1 | 270 | 4.5 |  | 2.9 | 4.0 |
| core_discharge (`signoff/hakpuf_core.toml`) | 3 | 64 | 3.2 | 2.66 | 2.8 | 1.7 |
| fault keeper_width: model | 2 | 84 | 2.8 | 0.68 | 2.1 | 0.8 |
| skew, remanence, dis_driver, fault dis_pullup_source | 20 | under 10 | 0.8 | 0.17 | 0.8 | 0.2 |
| rest (see above) | | | 8.5 | | 1.3 | 3.9 |
| total | | | 323.4 | | 280.5 | 163.4 |

The cuts of this release, each recorded in `doc/failures.rst` with its
figures before and after at tt:

| change | CPU-minutes saved in CI, about |
|---|---|
| reads from WAKE plus 10 cycles, readout ending 50 ns after PWR falls (500 ns at tt), no second power-up | 35 |
| identity and agreement power-ups ending once every cell has resolved, PWR rising at 10 ns (less the agreement's longer tied ramps) | 21 |
| DIS-driver fault on the short dis_driver bench instead of ten discharge runs | 11 |
| ramp loop's AC points on the discharge deck's second ramp | 10 |
| ramp bench ending at PWR falling, system bench ending at 2.8 us | 10 |
| readout clock only from one cycle before the first read to the last sample | 2 |
| turn-off and second power-up on the discharge deck (added) | -13 |

The per-run budgets of architecture section 4 (a power-up under 45 s at
tt and 70 s at ss, a readout run under 450 s and 550 s, one thread, two
runs at once on an otherwise idle machine) are missed at tt (row
run_budget in `signoff/pending`). One run of the powerup bench holds three
power-ups at 25 C, each ending once the array has resolved rather than at
WAKE plus 10 cycles. At commit b89916d (`signoff sim signoff/hakpuf.toml
powerup --corner tt --samples 2 -j 2`, CPU sampled every 3 s from each
ngspice process) a run took 216 and 231 s at tt (seeds 1 and 2), 72 and
77 s a power-up with the reading of the netlist counted in, and a readout
run at tt took 464 s (`make`, same conditions, folder times). ss was not
timed alone; in the four-at-once CI run its powerup runs took 335 and
353 s and its readout runs 450 and 456 s. At commit dedc9ce, with the
clamps let go on DIS, a powerup run had taken 117.0 and 118.0 s at tt and
163.7 and 155.2 s at ss. A release that adds a
bench names the cut that pays for it against this ledger. Device bypass is not used: set for the whole
run it flipped one cell of 512, and set at WAKE it has no effect in a
resumed run (`doc/failures.rst`).

The within_array bench came with row within_model_array. Every bench of
the ledger holds a row at its corners and samples, and the two parts of
within_array cannot share the runs of the model and temperature benches,
so no cut pays for it yet.

`make test` runs as many simulations at once as the free memory allows for
the two uniqueness runs and one macro for every other run (`JOBS` in the
Makefile), which gives four on a 24 GB machine.

### 5.1 KLU

Every deck without .noise runs with `option klu`. The figures of the decks
run both ways at tt are compared below: the copies without KLU that
`make klu-check` writes, run by `signoff sim ... --corner tt --samples 2`
at commit 691bb33 (the circuits and decks of b5183b9, extracted core; their
logs say "Using SPARSE 1.3"), against the tt runs of the clean CI run of
commit 06eef4c with KLU (section 5). Both seeds of every deck that draws
mismatch were run; for skew, remanence, readpath and keeper the table
gives the run at tt without mismatch, which CI also made.

| deck | figure | without KLU | with KLU |
|---|---|---|---|
| powerup | ones_pct at 1.62, 1.80 and 1.98 V, seeds 1 and 2 | 48.44 to 55.08 | 48.44 to 55.08 |
| powerup | supply_distance_pct, seeds 1 and 2 | 0.39, 0 | 0.39, 0 |
| temperature | every figure, seeds 1 and 2 | | the same to the printed digit |
| uniqueness | between_pct, seeds 1 and 2 | 50.39, 49.61 | 50.39, 49.22 |
| uniqueness | ones_pct of die 2, seed 2 | 44.92 | 45.31 |
| uniqueness | bits that differ, both dies, seeds 1 and 2 | 0, 1 | |
| discharge | every figure, seeds 1 and 2 (residual, overshoot, HG, WAKE, second ramp, phase margin) | | the same to the printed digit |
| readout | bits, bit_errors, ramp_us, resolved_ns, seeds 1 and 2 | | the same |
| readout | energy_pj, seeds 1 and 2 | 81.5801, 78.9636 | 81.5858, 78.9596 |
| ramp | bias_pj, seeds 1 and 2 | 8.5926, 9.1983 | 8.5922, 9.2055 |
| ramp | every other figure, seeds 1 and 2 | | the same to the printed digit |
| skew | skew_mv | 1.21351e-4 | 1.21350e-4 |
| remanence | kick_mv | 5.44e-8 | 4.13e-8 |
| readpath, keeper | every figure | | the same to the printed digit |
| all of the above | CPU | 4,757 s | about 2,030 s |

Every judged figure agrees to at least four digits but one: in the
uniqueness bench of seed 2 the cell of row 9, column 2 of die 2, whose
|Q - QB| is 1.14 V in both runs, powers up the other way (QB high without
KLU, Q high with it), which moves between_pct by one cell. The energy
figures differ by less than 1e-4 and the ramp bias energy by 0.08 %, the
remanence kick below 1e-7 mV, where both are numerical noise. The CPU with
KLU sums the sampled tt runs of the CI run (1,855 s) and the readpath,
keeper, skew and remanence runs with mismatch, which CI does not make,
estimated at the CPU of its runs without mismatch. Earlier comparisons
(commits f7bb675 and 4fdb41e) had also found one readout cell of seed 1
flipped and the ramp_loop run of seed 2 stopped without KLU.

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
cells decide (2 ns long, 4 ns in core_skew), and printed as node_cap_ff (1.0 to 1.2 fF on the
schematic cell of the model bench, 2.0 to 2.1 fF on the extracted cell of the
agreement and core_skew benches). The stepped and plain tied ramps are
compared at equal VPUF, because their time steps can drift apart by a
nanosecond along the ramp (`doc/failures.rst`). The rail at the weights'
centre, weighted_rail_v, lies 57 to 64 mV below the rail at which the free
cells reach 50 mV of abs(Q - QB), deciding_rail_v, at every corner (CI run
of section 2).

The means over x are taken over N(mu, sigma) by quadrature. mu, sigma and
the drift leave out any cell more than three spreads (from the
interquartile range) from the median offset at 25 C, none or one of 64 in
the runs below. Such a cell never flips, but its tie current is far from
linear in the conductance, and its drift of tens of mV would set sigma_d
alone. `within_cells_pct` takes the per-cell form over every cell instead,
as a check.

The `model` bench (`benches/model.sp`) holds 64 cells with rows 4 to 15 of
the array lumped into one clamp device on CLR and 400 fF on VPUF, and the
extracted core's wiring on CLR, DIS and VPUF (618.8, 1.6 and 258.8 fF to
the other nets, 67.4 fF from CLR to VPUF), which it reads from the netlist
that signoff gives. It runs at every corner with both seeds, in about 97 s
of CPU a run. The next table gives its figures from the CI run of section
2 (schematic cells on the extracted wiring, model).

| corner | ones (%) | within, -40 and 85 C (%) | noise-only (%) | flip in 1,000 (%) | majority of 5 (%) | sign match (%) | offset to noise |
|---|---|---|---|---|---|---|---|
| tt | 49.2 to 56.3 | 3.7 to 4.0 | 3.5 to 3.6 | 19.7 to 20.5 | 1.3 to 1.4 | 100 | 11.9 to 13.7 |
| ss | 49.3 to 56.3 | 3.5 to 3.7 | 3.3 to 3.5 | 18.9 to 20.1 | 1.3 | 100 | 12.2 to 14.3 |
| ff | 49.1 to 56.2 | 3.9 to 4.6 | 3.5 to 3.7 | 19.9 to 20.8 | 1.3 to 1.4 | 100 | 11.7 to 13.6 |
| sf | 49.0 to 56.3 | 3.7 to 4.4 | 3.2 to 3.3 | 18.5 to 19.1 | 1.2 to 1.3 | 98.4 to 100 | 12.8 to 14.6 |
| fs | 49.4 to 56.3 | 3.7 to 3.9 | 3.5 to 3.7 | 19.9 to 20.9 | 1.3 to 1.4 | 100 | 11.7 to 13.6 |

The within-class distance meets its 10 % limit everywhere, 4.6 % at ff
seed 1 (85 C) being the largest. At ff and fs the extracted array's own
distance at -40 and 85 C against 25 C, without noise, was 0 to 2.3 %,
below the model's figure for the same corner and seed (row
within_model_array, section 2). The noise-only distance misses the 2 %
stretch row at every corner: an offset spread 12 to 15 times the noise
leaves 3 to 4 % of cells close enough to zero to follow the noise, and the
keeper sweep (section 4) found no size with a larger ratio. The seeded
transient of `doc/reset_noise.rst`, which carries the reset noise alone,
saw 0.8 to 1.6 % of cells differ from the noise-free power-up on the
extracted array of commit ed55b8e, and 1.7 % at tt and 1.2 % at sf with
the clamps released on CLR (commit 68455f2).

`make model-repeat` draws eight dies of 256 cells for each recorded input
(`benches/model_inputs.csv`, from the model bench in the CI run of section
2) and powers each up 10^5 times with seeded noise, beside the closed
forms. It took 66 s (58 s of CPU). The draws differ from the closed forms
by at most 1.4 points in the flips, 0.34 points after a majority of 5 and
0.51 points in the noise-only distance.

| corner | seed | flip in 10^3, closed / drawn (%) | flip in 10^5, closed / drawn (%) | majority of 5 (%) | noise-only (%) |
|---|---|---|---|---|---|
| tt | 1 | 19.7 / 19.6 | 26.5 / 26.8 | 1.31 / 1.53 | 3.47 / 3.65 |
| tt | 2 | 20.5 / 20.1 | 27.5 / 26.7 | 1.37 / 1.38 | 3.61 / 3.45 |
| ss | 1 | 18.9 / 19.2 | 25.4 / 26.3 | 1.26 / 1.18 | 3.32 / 3.20 |
| ss | 2 | 20.1 / 20.4 | 26.9 / 27.5 | 1.33 / 1.09 | 3.52 / 3.31 |
| ff | 1 | 19.9 / 20.8 | 26.7 / 28.1 | 1.32 / 1.39 | 3.49 / 3.64 |
| ff | 2 | 20.8 / 20.9 | 27.9 / 28.0 | 1.39 / 1.27 | 3.66 / 3.45 |
| sf | 1 | 18.5 / 18.3 | 24.8 / 25.0 | 1.23 / 1.56 | 3.24 / 3.75 |
| sf | 2 | 19.1 / 19.9 | 25.6 / 26.8 | 1.27 / 1.34 | 3.34 / 3.45 |
| fs | 1 | 19.9 / 21.3 | 26.7 / 27.4 | 1.32 / 1.38 | 3.49 / 3.79 |
| fs | 2 | 20.9 / 20.1 | 27.9 / 27.3 | 1.39 / 1.18 | 3.66 / 3.55 |

About a quarter of the cells flip at least once in 10^5 power-ups, so the
identity needs a majority vote or error correction. A majority of 5 leaves
1.1 to 1.6 % of bits in error.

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

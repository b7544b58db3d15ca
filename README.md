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
clean clone of commit b5183b9 on an 8-core machine, with two mismatch seeds
at each corner that a row names. Every bench that holds the core simulated
its Magic extraction (capacitance only), and the other blocks their
schematics. signoff labels the rows of the models configuration as met on
the schematic, because the ramp driver, decoder and readout stay schematic.
The source column says whether a figure's bench holds the extracted core,
simulates schematics only, or comes from the model or the RTL. The last
two rows are judged by `signoff/hakpuf_core.toml` at tt, ss and ff. The
clean CI run of commit 2242185 (section 5) gave the same figures for every
row, and for within_model_array those given below.

| row | limit | tt | range | worst (where) | source | status |
|---|---|---|---|---|---|---|
| ones_fraction | at least 40, at most 60 % | 48.44 to 55.08 | 47.66 to 55.08 | 55.078 (tt temp=25 sample 1) | extracted core | met |
| between_class | at least 40, at most 60 % | 49.22 to 50.39 | 49.22 to 50.39 | 49.219 (tt sample 2) | extracted core | met |
| temperature_distance | at most 8 % | 1.172 to 2.734 | 1.172 to 2.734 | 2.7344 (tt vdd=1.8 sample 1) | extracted core | met |
| supply_distance | at most 5 % | 0 to 0.3906 | 0 to 1.172 | 1.1719 (fs temp=25 sample 2) | extracted core | met |
| within_class_model | at most 10 % | 3.807 to 4.13 | 3.514 to 4.578 | 4.5777 (fs sample 1) | model | met |
| model_agreement | at most 4 pp | 0.3906 to 0.7812 | 0.3906 to 0.7812 | 0.78125 (tt vdd=1.8 sample 2) | extracted core | met |
| discharge | at most 100 mV | 0.0316 to 0.03976 | 0.01515 to 0.04147 | 0.041467 (fs sample 1) | extracted core | met |
| energy | at most 240 pJ | 78.96 to 81.59 | 78.96 to 81.59 | 81.586 (tt sample 1) | extracted core | met |
| function_typical | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core | met |
| function | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core | met |
| ramp_stability | at most 20 mV | 0 to 0.4257 | 0 to 0.8515 | 0.85154 (ss sample 2) | extracted core | met |
| sequencer_bench | at most 0 | 0 | 0 to 0 | 0 (tt) | RTL | met |
| sequencer_reset | at most 0 | 0 | 0 to 0 | 0 (tt) | RTL | met |
| flow_setup_slack | at least 0 ns | 2.959 | 2.959 to 2.959 | 2.9593 (tt) | RTL | met |
| flow_hold_slack | at least 0 ns | 0.1556 | 0.1556 to 0.1556 | 0.1556 (tt) | RTL | met |
| flow_violations | at most 0 | 0 | 0 to 0 | 0 (tt) | RTL | met |
| temperature_distance_stretch | at most 5 % | 1.172 to 2.734 | 1.172 to 2.734 | 2.7344 (tt vdd=1.8 sample 1) | extracted core | met (stretch) |
| noise_distance_stretch | at most 2 % | 3.505 to 3.604 | 2.995 to 3.604 | 3.6035 (tt sample 1) | model | missed (stretch) |
| first_read_rail | at least 95 % | 99.83 to 99.85 | 99.69 to 99.92 | 99.685 (sf sample 1) | extracted core | met |
| turn_off_overshoot | at most 50 mV | 0 to 0.903 | 0 to 9.719 | 9.719 (fs sample 2) | extracted core | met |
| resolved_changes | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core | met |
| ramp_time | at least 0.5, at most 2.0 us | 0.9393 to 0.97 | 0.7083 to 1.456 | 0.7083 (ff sample 1) | extracted core | met |
| wake_lead | at least 200 ns | 202 to 209.1 | 202 to 219 | 202.01 (tt sample 1) | extracted core | met |
| cell_offset_to_noise | at least 10 | 12.41 to 13.18 | 12.41 to 13.18 | 12.406 (tt sample 1) | schematic | met |
| cell_sign_match | at least 95 % | 100 | 98.44 to 100 | 98.438 (sf sample 2) | schematic | met |
| system_function | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core and RTL | met |
| system_count | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core and RTL | met |
| system_health | at most 0 | 0 | 0 to 0 | 0 (tt sample 1) | extracted core and RTL | met |
| system_energy | at most 240 pJ | 78.24 to 81.31 | 78.24 to 81.31 | 81.307 (tt sample 1) | extracted core and RTL | met |
| agreement_sign_match | at least 95 % | 97.27 to 98.83 | 97.27 to 98.83 | 97.266 (tt vdd=1.8 sample 2) | extracted core | met |
| agreement_flips_missed | at most 4 | 4 to 5 | 4 to 5 | 5 (tt vdd=1.8 sample 1) | extracted core | missed |
| cell_sign_match_array | at least 95 % |  | 96.88 to 100 | 96.875 (sf sample 1) | schematic | met |
| model_ones_fraction | at least 40, at most 60 % | 49.79 to 56.23 | 49.79 to 56.23 | 56.228 (tt sample 2) | model | met |
| cell_held_imbalance | at most 1 mV | 0 | 0 to 0 | 0 (tt sample 1) | schematic | met |
| cell_skew | at most 1 mV | 0.0001213 | 6.046e-06 to 0.002429 | 0.0024289 (sf) | schematic | met |
| remanence_kick | at most 1 mV | 4.134e-08 | 2.519e-08 to 2.995e-07 | 2.9947e-07 (ss) | schematic | met |
| read_phase_gap | at least 0.3 ns | 0.5674 | 0.3919 to 0.7781 | 0.3919 (fs) | schematic | met |
| bitline_swing | at most 5 ns | 0.4534 | 0.356 to 0.6682 | 0.6682 (ss) | schematic | met |
| read_path_function | at most 0 | 0 | 0 to 0 | 0 (tt) | schematic | met |
| keeper_droop | at most 100 mV |  | 18.04 to 18.42 | 18.423 (ff temp=85) | schematic | met |
| keeper_hold | at most 0 |  | 0 to 0 | 0 (ff temp=85) | schematic | met |
| keeper_pull | at most 5 ns | 0.4953 | 0.3687 to 0.7756 | 0.77557 (ss) | schematic | met |
| hg_pullup | at most 5 ns | 2.076 to 2.167 | 1.584 to 3.611 | 3.6109 (ss sample 1) | extracted core | met |
| hg_undershoot | at most 200 mV | 118.5 to 129.3 | 38.79 to 169 | 168.96 (ff sample 1) | extracted core | met |
| turnon_kick | at most 50 mV | 10.19 to 10.53 | 8.613 to 12.52 | 12.518 (fs sample 2) | extracted core | met |
| wake_release | at most 20 ns | 1.646 to 1.67 | 1.127 to 2.826 | 2.8257 (ss sample 2) | extracted core | met |
| wake_second_ramp | at least 95 % | 97.72 to 98.4 | 97.32 to 98.61 | 97.322 (ff sample 1) | extracted core | met |
| dis_hold | at least 90 % | 100 | 100 to 100 | 100 (fs) | schematic, lumped core loads | met |
| ramp_bias_energy | at most 20 pJ | 8.592 to 9.205 | 8.592 to 9.205 | 9.2055 (tt sample 2) | extracted core | met |
| ramp_phase_margin | at least 45 deg | 91.22 to 91.57 | 91.11 to 102.8 | 91.112 (fs sample 2) | extracted core | met |
| core_discharge | at most 100 mV | 0.02807 | 0.01735 to 0.02807 | 0.028068 (tt) | extracted core | met |
| core_skew | at most 1 mV | 0.1572 | 0.06151 to 0.2236 | 0.22356 (ss) | extracted core | met |
| within_model_array | at least 0 pp |  | -2.745 to 4.268 | -2.7452 (fs sample 2) | model and extracted core | missed |

Row within_model_array came after that run. Its figures come from
`signoff sim signoff/hakpuf.toml within_array --corner ff,fs --samples 2`
on the same circuits (commit 417e74e), the same in the CI run of commit
2242185, and the model's within-class
distance there lies up to 2.7 points below the array's own distance at
85 C. With fast NMOS the storage clamps still let go while the cells
decide. Four releases of the clamps on a gate of their own were tried.
The two run on this bench met the row, and each of the four missed
another row or worsened a listed miss (`doc/failures.rst`), so the row
stands in `signoff/pending` as out of reach with that figure.
within_class_model is met at ff and fs only on the model bench's DIS load
of 99.8 fF, a sixth of the 619 fF that the extraction of the drawn core
gives. With 619 fF on a copy of the bench, the model's cells at ff and
fs, 85 C, decide before the clamps let go, as the array's do; its free
cells then flip 15.6 to 18.8 % against 25 C, and its within-class figure
is 11.2 % at ff seed 2 and cannot be formed at ff seed 1 or at fs
(`signoff sim` of the model and within_array benches, schematic cell;
project row model_dis_load in `signoff/pending`).

That run ended in `SIGNOFF OPEN` for `signoff/hakpuf.toml` and in `SIGNOFF
PASS` for `signoff/hakpuf_core.toml`, with exit 0. The one open row of that
run is agreement_flips_missed. The model now takes each cell's tied offset
weighted over its regeneration (section 6), and misses 5 and 4 of the 10
and 7 cells that the extracted array flips between temperatures (seeds 1
and 2) against a limit of 4. After three recorded attempts on the offset
extraction (`doc/failures.rst`) the row is out of reach and stands in
`signoff/pending` with that best figure. Every missed flip is a cell that
decides late and whose offset plus release residue lies within about 2 mV
of zero. The locked agreement row, model_agreement, is met at 0.39 to 0.78
points against 4. The stretch row noise_distance_stretch is missed at every
corner (3.0 to 3.6 % from the model against 2 %), and is printed without
gating.

The readout bench reads from WAKE plus 10 cycles, as the sequencer does,
and ends 50 ns after PWR falls (500 ns at tt for the energy window). At
every corner and seed no cell changed state between the moment every cell
had resolved (abs(Q - QB) above half the supply) and the last read (row
resolved_changes), so the powerup, temperature, uniqueness and agreement
benches end their power-ups at that moment. The turn-off, the sequencer's
least off time of 25 cycles, the second ramp and the Miller loop's phase
margin run on the discharge deck. On its second ramp the first quarter
point at ss no longer reaches unity loop gain, so the least margin there
is 100.1 to 100.7 deg instead of the 90.7 deg of the first ramp, and the
worst over the corners is 91.1 deg at fs (`doc/failures.rst`).

The four planted faults were caught: the DIS-driver slip by row dis_hold
of the short dis_driver bench, the doubled keeper PMOS of the cell's
schematic by model_ones_fraction, the off-time count one short by
sequencer_bench, and the missing CLR via by LVS. The system bench ran the
sequencer's RTL through d_cosim with the whole macro at tt. Its 256
identity bits matched the settled cells for both seeds, the health flag
stayed clear, and it used 78.2 to 81.3 pJ from PWR rising to 500 ns after
PWR falls, against 79.0 to 81.6 pJ composed by the readout bench.

The readout on the schematic core at every corner (`make
readout-schematic`, seeds 1 and 2, run on commit 494da84, whose circuits
and decks are those of b5183b9) read every bit correctly at all five
corners and exited 0 in 9 min 35 s on 8 cores (1,814 s of CPU). It judges
the energy at tt and the bits at every corner, on two benches of one
renamed copy of the readout deck (`signoff/schematic/readout.toml`). Its
figures are given in the next table beside those of the extracted core from
the CI run of section 2.

| figure | schematic core, every corner | extracted core, every corner |
|---|---|---|
| bit_errors | 0 | 0 |
| resolved_changes | 0 | 0 |
| energy_pj (tt) | 60.3 to 61.0 | 79.0 to 81.6 |
| ramp_dip_mv | 0 to 0.60 | 0 to 0.85 |
| vpuf_first_wl_pct | 99.69 to 99.89 | 99.69 to 99.92 |
| ramp_us | 0.71 to 1.44 | 0.71 to 1.46 |
| wake_lead_ns | 200.9 to 219.2 | 202.0 to 219.0 |
| turnon_kick_mv | 8.5 to 12.5 | 8.6 to 12.5 |

The drawn core adds about 19 to 21 pJ a power-up and readout at tt, most of it in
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
b5183b9, with its Python environment already in place and nothing else
running on the 8-core machine, it took 4 min 28 s of wall time and 524 s of
CPU, with a peak of 3.13 GB, and at commit b88f530 (the same circuits and
decks) 4 min 47 s and 559 s, against the 4-minute aim. The reads take
about half of each run; `doc/failures.rst` ("Main job over four minutes")
gives the measured breakdown and the attempts, and the figure stays in
`signoff/pending` as out of reach. Both runs printed identity
f324c2c3a77ec7407d519dfc4be4a6f7ee37b7ac5e1d043c26e4b102b7758ffe, ones
fraction 55.1 % and energy 81.6 pJ.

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
in a clean clone of commit c7dab7e beside a copy of the shared documents,
8 cores, four simulations at once, nothing else running) exited 0 in
1 h 13 min 00 s and took 280.5 CPU-minutes (16,548 s user and 281 s
system), over the 180 CPU-minute budget (row cpu_budget in
`signoff/pending`). The largest process held 6.21 GB (the two-macro
uniqueness bench). `signoff/hakpuf.toml` ended in SIGNOFF OPEN with spec
47 of 49 in 4,070 s (agreement_flips_missed and within_model_array open,
both as out of reach) and faults 3 of 3 in 88 s, `signoff/hakpuf_core.toml`
in SIGNOFF PASS, and 287 Python tests passed. Every row gave the figures
of section 2: those that the clean CI run of commit 23a994b judged came
out the same, as its circuits and decks are the same but for the
within_array bench. That run, on an 8-core machine of this workplace, took
42 min 30 s and 163.4 CPU-minutes; on the machine of the later runs the
simulation benches took about 1.3 to 2.1 times their CPU there, and the
within_array bench added 12.3 CPU-minutes. A 2-core machine as fast as
the latter would need about 140 minutes with two runs at once, over the
120-minute CI limit. Earlier clean CI runs on the same machine, with the
same circuits and decks, exited 0 with the same verdicts and figures:
commit 2242185 in 1 h 06 min 37 s and 254.6 CPU-minutes, commit 3d87fb6
in 1 h 09 min 42 s and 265.8 CPU-minutes.

The ledger gives every bench of the run of c7dab7e with its runs and the
time of one run, taken from each run folder as the time from its command
file to its last written file. Each ngspice run is single-threaded and
four ran on eight cores, so this time is the run's CPU; where the runs
were also sampled from their processes, the two agree within 4 % for every
run over 100 s (system, within_array, readpath, ramp, cell_ratio,
core_skew), while the folder time of the short keeper, core_discharge and
fault runs exceeds their CPU by up to 12 % and, for one fault run, 75 %.
The peak memory is that of the largest run of the bench, sampled every 3 s
in the run of 23a994b (within_array in the run of 2242185), and the last
two columns give the CPU of the runs of 2242185 and 23a994b. The model bench starts one more ngspice run
for its noise deck, which takes under a second. The rest, what remains of
the total net of that excess, is pytest, the layout, the extractions, DRC
and LVS, the package set-up and signoff itself.

| bench | runs | CPU per run (s) | CPU (min) | peak memory (GB) | 2242185: CPU (min) | 23a994b: CPU (min) |
|---|---|---|---|---|---|---|
| readout | 10 | 379 | 63.1 | 2.98 | 59.1 | 42.5 |
| discharge (turn-off, second ramp, ramp loop) | 10 | 408 | 68.0 | 2.99 | 55.1 | 31.7 |
| powerup | 10 | 219 | 36.5 | 2.94 | 29.7 | 21.6 |
| system | 2 | 585 | 19.5 | 3.00 | 20.5 | 13.9 |
| agreement | 2 | 549 | 18.3 | 2.94 | 16.2 | 11.6 |
| within_array (model decks and the temperature deck at ff and fs) | 4 | 185 | 12.3 | 3.16 | 13.4 |  |
| readpath | 5 | 99 | 8.3 | 1.69 | 9.0 | 5.4 |
| model | 10 | 56 | 9.4 | 0.63 | 8.9 | 4.7 |
| temperature | 2 | 255 | 8.5 | 3.01 | 6.9 | 5.0 |
| core_skew (`signoff/hakpuf_core.toml`) | 3 | 128 | 6.4 | 2.57 | 6.8 | 4.3 |
| uniqueness | 2 | 262 | 8.7 | 5.92 | 6.4 | 4.5 |
| ramp | 2 | 126 | 4.2 | 2.57 | 4.3 | 3.2 |
| cell_ratio | 2 | 125 | 4.2 | 2.37 | 4.3 | 2.8 |
| keeper | 7 | 26 | 3.0 | 0.69 | 3.3 | 1.5 |
| core_discharge (`signoff/hakpuf_core.toml`) | 3 | 57 | 2.8 | 2.54 | 3.0 | 1.7 |
| flow, its own figure | 1 | 175 | 2.9 |  | 3.1 | 4.0 |
| fault keeper_width: model | 2 | 64 | 2.1 | 0.63 | 1.8 | 0.8 |
| skew, remanence, dis_driver, fault dis_pullup_source | 20 | under 6 | 0.8 | 0.16 | 0.8 | 0.2 |
| rest (see above) | | | 1.3 | | 2.0 | 3.9 |
| total | | | 280.5 | | 254.6 | 163.4 |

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
tt and 70 s at ss, a readout run under 450 s and 550 s) are met. One run
of the powerup bench holds three power-ups at 25 C, each ending once the
array has resolved rather than at WAKE plus 10 cycles. Timed alone at
commit dedc9ce (`signoff sim signoff/hakpuf.toml powerup --corner tt,ss
--samples 2 -j 2`, two runs at once on the otherwise idle 8-core machine,
CPU sampled every second from each ngspice process), a run took 117.0 and
118.0 s at tt and 163.7 and 155.2 s at ss (seeds 1 and 2), so a power-up
took at most 39.3 s at tt and 54.6 s at ss with the reading of the
netlist counted in. In the four-at-once CI run of commit 06eef4c the same
runs took 125 to 128 s at tt and 159 s at ss. The readout runs took 219
to 291 s over the corners in the CI run of 23a994b. A release that adds a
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

The CI run of section 2 (commit b5183b9, weighted offsets) gave a
noise-only distance of 3.0 to 3.6 % over the corners, against 2.8 to 3.5 %
with the single-rail offsets of the CI run of commit 2f66354. Its
within-class figure, 3.8 to 4.1 % at tt, is not the array's within-class
distance at ff and fs. There the extracted array's own distance at 85 C
against 25 C was 5.5 to 6.6 % without noise, against 3.9 to 4.6 % from the
model (row within_model_array, `signoff sim` of the within_array bench on
the circuits of commit 417e74e, seeds 1 and 2), because cells with fast
NMOS start to decide while the storage clamps still let go. The tables below were
made with single-rail offsets, before the HG follower was added.

The `model` bench (`benches/model.sp`, 64 cells with rows 4 to 15 of the
array lumped into one clamp device on CLR and 400 fF on VPUF) runs at every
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
extracted array of commit ed55b8e, and 1.7 % at tt and 1.2 % at sf with
the clamps released on CLR (commit 68455f2).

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

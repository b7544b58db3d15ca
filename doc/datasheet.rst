.. ---------------------------------------------------------------------------
.. datasheet.rst    hakpuf power-up PUF macro datasheet
.. ---------------------------------------------------------------------------

=====================================================
hakpuf: 256-bit power-up PUF macro for SKY130, 1.8 V
=====================================================

1 Description
=============

hakpuf gives 256 device-unique identity bits from a power-gated array of
cross-coupled keeper cells. Sixteen words of sixteen 4T keeper cells sit on
their own rail, VPUF, which a slew-limited PMOS header ramps in about 1 us
for each identity read. Each cell settles to the state that its own
mismatch sets, and the macro reads the 16 words out over precharged
single-ended bitlines with skewed-inverter sensing. An NMOS discharge and a
clamp pair in every cell return the rail and both storage nodes to ground
after each read, so no charge survives from one power-up to the next and
the keepers see no bias between reads.

The macro carries the buskeeper PUF, published as a standard-cell array
(Maes et al., Experimental Evaluation of Physically Unclonable Functions in
65 nm CMOS, Section III.B), to a custom cell whose keeper size gives the
largest ratio of offset spread to noise. A synthesisable sequencer powers
the macro up, reads it, counts the ones and flags a health failure.

The figures of this datasheet come from ngspice 45 with the SKY130 models.
The core (array, header and discharge) is drawn in Magic and simulated as
extracted with its capacitances. The ramp driver, decoder and readout are
simulated as schematics with estimated wire loads. Each figure names its
source (extracted core, schematic or model) and the run that made it.

2 Block diagram
===============

The macro has four blocks around the keeper cell, connected as shown
below.

.. code-block:: text

    PWR --> hakpuf_ramp --HG--> +---------------- hakpuf_core ----------------+
            (Miller ramp,  DIS->| header MPH, rail discharge MND              |
             HON, clamp    CLR->| clamps of every cell                        |
             driver, WAKE)<-VPUF| 16 x 16 hakpuf_cell, ring of keeper dummies |
                                +---------------------------------------------+
    A[3:0] --> hakpuf_decoder --WL[15:0]-->       | RBL[15:0]
                 ^ WLEN                           v
    CLK, REN --> hakpuf_readout (phases, precharge, skewed sense, latches) --> DOUT[15:0]
    WAKE <-- hakpuf_ramp

The blocks are listed in the next table.

=============== ============================================================
block           contents
=============== ============================================================
hakpuf_cell     keeper pair at minimum size (W 0.42 um, L 0.15 um), clamps
                on Q and QB gated by CLR, read port on Q with a matched
                dummy stack on QB, read-node clamps
hakpuf_core     256 cells, header MPH (W 8 um, L 0.5 um), rail discharge MND,
                ring of dummy keeper pairs
hakpuf_ramp     0.5 pF MIM Miller capacitor, resistor-referenced ramp sink,
                HG pull-down and pull-up, HON latch, DIS driver, CLR
                clamp driver, WAKE replica of the header, CLR coupling
                neutraliser
hakpuf_decoder  two 2-to-4 predecoders, 16 NAND3 with WLEN, word-line
                drivers
hakpuf_readout  phase generator (PCHB, WLEN, LE), clocked only while REN
                is high, and 16 columns of precharge, half-keeper, sense
                inverter (trip point 0.71 VDD at tt, 0.62 to 0.77 VDD over
                the corners, DC sweep of the schematic column), latch and
                output buffer
=============== ============================================================

3 Ports
=======

3.1 Macro
---------

The macro's ports are given in the next table.

============ ========= ====================================================
port         direction function
============ ========= ====================================================
VDD, VSS     supply    1.8 V domain, 1.62 to 1.98 V
CLK          input     50 MHz clock
PWR          input     1 ramps the array rail, 0 discharges it
REN          input     read enable, no input register
A[3:0]       input     word address, launched on the rising edge of CLK
WAKE         output    rail within the header's overdrive of VDD
DOUT[15:0]   output    word read in the previous cycle, held until the next
                       evaluate phase
============ ========= ====================================================

3.2 Sequencer
-------------

``rtl/hakpuf_seq.sv`` drives the macro. Its ports are given in the next
table.

================ ========= ==================================================
port             direction function
================ ========= ==================================================
clk              input     50 MHz clock, also the macro's CLK
rst_n            input     asynchronous reset, active low
req              input     start a power-up and readout
ready            output    idle and the off time elapsed, req is taken
busy             output    a request is in progress
done             output    one-cycle pulse at the end of a request
id_valid         output    id_bits and ones_count hold a complete read
id_bits[255:0]   output    identity, word 0 bit 0 first
ones_count[8:0]  output    ones in id_bits
health_fail      output    ones_count outside 96 to 160
wake_timeout     output    WAKE did not rise within 256 cycles
puf_pwr          output    macro PWR
puf_ren          output    macro REN
puf_addr[3:0]    output    macro A[3:0]
puf_wake         input     macro WAKE, through a two-flop synchroniser
puf_dout[15:0]   input     macro DOUT
================ ========= ==================================================

4 Power sequence and read timing
================================

A request raises PWR. CLR falls over about 20 ns at once and releases the
clamps of every cell while MND still holds VPUF at ground, so every cell
starts from its release before the rail moves. The ramp driver pulls the
header's gate HG to its threshold, releases DIS as the header starts to
conduct, and then lets HG fall at the rate that the ramp sink sets through
the Miller capacitor, so VPUF rises in about 1 us. WAKE rises when VPUF is within the header's
overdrive of VDD. The sequencer sees WAKE two cycles later, waits 8 cycles
and reads the 16 words, one a cycle. A and REN are launched on a rising
edge, and DOUT is sampled on the next. PWR falls after the last word, DIS
and CLR rise at once, and the HG pull-up waits for CLR, so MND and the
clamps already pull VPUF down when HG swings. PWR stays low for at least 25 cycles after every fall and
after reset.

.. image:: power_sequence.png

The plot shows the readout bench at tt (seed 1, extracted core, ``make``
at commit b89916d), which powers the macro up, reads it from WAKE plus 10
cycles and turns it off.
The timing is given in the next table (seeds 1 and 2, extracted core, CI
run of commit b89916d). The turn-off and the second ramp come from the
discharge bench, which starts from a powered array and holds PWR low for
the sequencer's least off time of 25 cycles.

================================== =============== ==========================
event                              typical         over corners
================================== =============== ==========================
VPUF ramp, 10 to 90 %              0.93 to 0.98 us 0.71 to 1.45 us
WAKE ahead of the sample of word 0 212 to 217 ns   201 to 219 ns
VPUF at the first word line        99.8 %          99.7 to 99.9 %
16 reads                           320 ns          320 ns
PWR falling to HG at 90 %          2.61 to 2.81 ns 1.98 to 4.75 ns
PWR falling to WAKE falling        1.73 to 1.84 ns 1.18 to 3.47 ns
VPUF at WAKE, 25 cycles off        97.7 to 97.8 %  97.3 to 97.9 %
off time after PWR falls           500 ns          25 cycles of the sequencer
================================== =============== ==========================

5 Electrical characteristics
============================

The next table gives every row of the specification and of the project
with its limit and its minimum and maximum over the corners and seeds that
the row names, from the CI run of commit b89916d (``signoff run`` of
``signoff/hakpuf.toml`` and ``signoff/hakpuf_core.toml``). The typical
column gives the tt figures.

============================ ============== ==== ========= ================== ========= ================
row                          limit          unit min       typical            max       source
============================ ============== ==== ========= ================== ========= ================
ones_fraction                min 40, max 60 %    44.53     45.31 to 49.61     50        extracted
between_class                min 40, max 60 %    48.05     48.05 to 51.95     51.95     extracted
temperature_distance         max 8          %    0.3906    0.3906 to 2.734    2.734     extracted
supply_distance              max 5          %    0         0                  0.3906    extracted
within_class_model           max 10         %    3.455     3.701 to 4.002     4.607     model
model_agreement              max 4          pp   0.3906    0.3906 to 1.562    1.562     extracted
discharge                    max 100        mV   0.02983   0.04944 to 0.05456 0.08486   extracted
energy                       max 240        pJ   80.89     80.89 to 85.27     85.27     extracted
function_typical             max 0               0         0                  0         extracted
function                     max 0               0         0                  0         extracted
ramp_stability               max 20         mV   0         0                  0.7416    extracted
sequencer_bench              max 0               0         0                  0         RTL
sequencer_reset              max 0               0         0                  0         RTL
flow_setup_slack             min 0          ns   2.959     2.959              2.959     RTL
flow_hold_slack              min 0          ns   0.1556    0.1556             0.1556    RTL
flow_violations              max 0               0         0                  0         RTL
temperature_distance_stretch max 5          %    0.3906    0.3906 to 2.734    2.734     extracted
noise_distance_stretch       max 2          %    3.238     3.465 to 3.609     3.664     model
first_read_rail              min 95         %    99.66     99.83              99.92     extracted
turn_off_overshoot           max 50         mV   7.08      16.34 to 21.09     33.96     extracted
resolved_changes             max 0               0         0                  0         extracted
ramp_time                    min 0.5, max 2 us   0.7058    0.9272 to 0.9775   1.454     extracted
wake_lead                    min 200        ns   201.4     212.4 to 216.5     218.8     extracted
cell_offset_to_noise         min 10              11.87     11.87 to 13.66     13.66     schematic
cell_sign_match              min 95         %    98.44     100                100       schematic
system_function              max 0               0         0                  0         extracted
system_count                 max 0               0         0                  0         extracted
system_health                max 0               0         0                  0         extracted
system_energy                max 240        pJ   80.54     80.54 to 84.27     84.27     extracted
agreement_sign_match         min 95         %    97.66     97.66 to 98.44     98.44     extracted
agreement_flips_missed       max 4               3         3 to 7             7         extracted
cell_sign_match_array        min 95         %    95.31                        98.44     schematic
model_ones_fraction          min 40, max 60 %    49.17     49.17 to 56.31     56.31     model
cell_held_imbalance          max 1          mV   0         0                  0         schematic
cell_skew                    max 1          mV   6.046e-06 0.0001213          0.002429  schematic
remanence_kick               max 1          mV   2.519e-08 4.134e-08          2.995e-07 schematic
read_phase_gap               min 0.3        ns   0.3919    0.5674             0.7781    schematic
bitline_swing                max 5          ns   0.356     0.4534             0.6682    schematic
read_path_function           max 0               0         0                  0         schematic
keeper_droop                 max 100        mV   18.04                        18.42     schematic
keeper_hold                  max 0               0                            0         schematic
keeper_pull                  max 5          ns   0.3687    0.4953             0.7756    schematic
hg_pullup                    max 5          ns   1.977     2.614 to 2.806     4.745     extracted
hg_undershoot                max 200        mV   0         5.846 to 5.991     6.863     extracted
turnon_kick                  max 50         mV   10.7      13.43 to 13.94     15.6      extracted
wake_release                 max 20         ns   1.183     1.731 to 1.837     3.467     extracted
wake_second_ramp             min 95         %    97.34     97.73 to 97.77     97.9      extracted
dis_hold                     min 90         %    100       100                100       lumped
ramp_bias_energy             max 20         pJ   8.659     8.659 to 9.065     9.065     extracted
ramp_phase_margin            min 45         deg  90.47     91.29 to 91.51     101.4     extracted
clamp_release                max 100        mV   0.3379    0.5077 to 12.94    18.59     extracted
clamp_release_hot            max 100        mV   7.366                        21.07     extracted
clamp_release_model          max 100        mV   1.614     1.614 to 11.58     16.5      schematic
within_model_array           min 0          pp   1.937                        3.904     model, extracted
core_discharge               max 100        mV   0.006746  0.006746           0.03187   extracted
core_skew                    max 1          mV   0.1674    0.2201             0.3175    extracted
============================ ============== ==== ========= ================== ========= ================

The source column says whether a figure comes from a bench that holds the
extracted core, from schematics only, from the model or from the RTL. Row
dis_hold runs the ramp driver with the core's header and discharge devices
as drawn and the clamp gates and cell loads lumped. Rows core_discharge and
core_skew are judged by ``signoff/hakpuf_core.toml`` at tt, ss and ff.
agreement_flips_missed misses its limit of 4 at tt and stands in
``signoff/pending`` as out of reach after three recorded attempts: the
array flips 9 and 3 cells between temperatures (seeds 1 and 2), and the
model's weighted offsets miss 7 and 3 of them. The rows clamp_release,
clamp_release_hot and clamp_release_model hold VPUF near ground where CLR
lets the clamps go, on the powerup, within_array and model benches.
within_model_array holds the model's within-class distance above the
extracted array's own distance at -40 and 85 C against 25 C at ff and fs.
noise_distance_stretch is a stretch row, printed and not gating.

6 PUF quality
=============

The next table sets the macro's figures beside the buskeeper and SRAM PUFs
of Table II of Maes et al. (fractional Hamming distance to a 25 C
reference, minimum to maximum over instances). The between-class figure
compares two dies drawn in one run, which stand for two chips. The
temperature distance comes from one die (one seed) at tt and 1.8 V, so its
range covers two seeds, against 192 chips in the reference.

=========================== ====================== ============== ============
figure                      hakpuf                 buskeeper      SRAM
=========================== ====================== ============== ============
distance at -40 C           0.39 to 0.78 %         8.0 to 11.0 %  7.0 to 8.0 %
noise-only distance at 25 C 3.47 to 3.61 % (model) 3.0 to 4.5 %   5.0 to 6.0 %
distance at 85 C            0.78 to 2.73 %         15.5 to 20.5 % 6.5 to 8.0 %
between-class distance      48.0 to 52.0 %         49.1 %         49.7 %
=========================== ====================== ============== ============

The array's temperature distance has no noise in it, because transient
devices are silent in ngspice. The noise-only distance is the model's
estimate (section 7). The two plots come from ``make test`` at commit
7845ba5, whose figures are those of the CI run of commit b89916d but for
the cell_ratio bench, which they do not show.

.. image:: corners.png

.. image:: temperature.png

7 Noise and repeated power-ups
==============================

The noise that decides a bit has two parts, the thermal noise of the
devices during regeneration and the reset noise that the clamps leave on Q
and QB as CLR falls. Neither shows in a transient run. The regeneration
noise comes from .noise at the held metastable point, integrated over the
regeneration bandwidth that the ramp sets, and the reset noise is the
square root of kT/C on each storage node. Both are estimates. At tt they
were 1.91 to 1.94 mV and 2.08 mV, input-referred, against an offset spread
of 35 to 37 mV (model bench, seeds 1 and 2, CI run of commit b89916d). The offsets are
taken on the tied ramp and weighted over each cell's regeneration with the
node capacitance that the bench measures (README section 6).

The model (``hakpuf/model.py``) takes those inputs at each corner and
predicts the distances of repeated power-ups. The next table gives its
predictions over the five corners and both seeds from the CI run of commit
b89916d, and the flips in 10^5 power-ups from ``make model-repeat`` on the
inputs of that run.

==================================== ====================
figure                               model, every corner
==================================== ====================
noise-only distance at 25 C          3.2 to 3.7 %
cells that flip in 1,000 power-ups   18.5 to 20.9 %
cells that flip in 10^5 power-ups    24.8 to 27.9 %
bit error after a majority of 5      1.2 to 1.4 %
==================================== ====================

The model's within-class distance at -40 and 85 C is 3.5 to 4.6 % over
the corners, on the model bench with the extracted core's wiring on CLR,
DIS and VPUF. At ff and fs the extracted array's own distance at -40 and
85 C against 25 C was 0 to 2.3 % without noise, below the model's figure
for the same corner and seed (row within_model_array, CI run of commit
b89916d). The clamps let go on CLR before the rail leaves ground, so no
cell decides while its clamps let go.

The noise-only distance misses the specification's 2 % stretch row. The
identity is therefore meant to be used with a majority vote or with the
helper-data error correction of a later release.

A seeded transient on the extracted array, with kT/C charges placed on
every storage node at the clamp release, saw 0.8 % (tt) to 1.6 % (sf) of
cells differ from the noise-free power-up with the clamps released by DIS
(commit ed55b8e), and 1.7 % at tt and 1.2 % at sf with the clamps released
on CLR (commit 68455f2, ``doc/reset_noise.rst``).

8 Energy
========

Energy is the charge drawn from VDD times VDD from PWR rising to 500 ns
after PWR falls, with CLK running through the whole window. The read
phase generator takes its clock only while REN is high, so an idle cycle
costs no measurable energy. The readout bench reads from WAKE plus 10
cycles as the sequencer does, runs its clock for the 18 cycles from one
cycle before the first read to the sample of the last word, and adds the
idle clock's energy per cycle, from a short run of the same circuit, for
every other cycle of the window. The next table gives the parts at tt
(readout bench, seeds 1 and 2, extracted core, CI run of commit b89916d).

========================================== =================
part                                       energy
========================================== =================
power-up, readout and discharge, own clock 80.9 to 85.3 pJ
idle clock outside the 18 cycles           0.0 pJ
total                                      80.9 to 85.3 pJ
limit                                      240 pJ
========================================== =================

The system bench, which runs the sequencer's RTL with the macro, measured
80.5 to 84.3 pJ over the same window.

9 Layout and area
=================

The core is drawn by ``layout/hakpuf_core.tcl`` from the kit's device
generators. The cell is drawn once and arrayed 16 by 16 with alternate
columns mirrored, inside a ring of dummy keeper pairs. Header MPH and
discharge MND sit beside the array with the CLR, DIS and VPUF straps. The core
is 77.5 um by 104.6 um (8,108 um2). It is clean in Magic's DRC and the
kit's KLayout deck, and matches its schematic in netgen.

.. image:: hakpuf_core.png

10 Verification
===============

10.1 Sign-off
-------------

``signoff run`` judges two configurations. ``signoff/hakpuf.toml`` (kind
models) runs every bench of the macro at the five corners (tt; ss at
-40 C and 1.62 V; ff at 85 C and 1.98 V; sf at 85 C and 1.62 V; fs at
-40 C and 1.98 V) with two mismatch seeds where a row asks for them.
``signoff/hakpuf_core.toml`` (kind analog) runs DRC, LVS and extraction of
the core, and two rows on the core alone. In the CI run of commit b89916d
``signoff/hakpuf.toml`` ended in SIGNOFF OPEN, with agreement_flips_missed
open as out of reach, and ``signoff/hakpuf_core.toml`` in SIGNOFF PASS. The
whole run took 323.4 CPU-minutes and 1 h 25 min 18 s on 8 cores, over the
180 CPU-minute budget (row cpu_budget, README section 5).
The open items, each with its reason, are in ``signoff/pending``.

10.2 Planted faults
-------------------

Each planted fault is a patch in ``tests/faults/`` that signoff applies to
a copy of the project. The next table gives each one and the check that
caught it in the CI run of commit b89916d.

=========================== ================================ ==============
patch                       slip                             caught by
=========================== ================================ ==============
dis_pullup_source.patch     DIS pull-up source on VPUF       dis_hold
keeper_width.patch          one keeper PMOS twice as wide    model_ones_fraction
off_time_short.patch        off-time count one short         sequencer_bench
clr_via.patch               via missing on a CLR line        LVS
=========================== ================================ ==============

10.3 Crossings
--------------

Each block's shortest bench ran once outside CI at ten crossings of
process, supply, temperature and passives (``make crossings``). The
records are in ``doc/crossings.rst``.

11 Not checked
==============

The following are not checked, or not yet met.

* Device voltages are not checked by signoff. The project row
  hg_undershoot holds the header gate HG within 200 mV of VSS at turn-off,
  and no other node is checked.
* Ageing is not simulated. The array's rail is off between reads.
* Noise in transient runs. Every noise figure is an estimate from .noise
  and kT/C.
* The ramp driver, decoder and readout are not drawn.
* Every open item of ``signoff/pending``.

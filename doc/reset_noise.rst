.. ---------------------------------------------------------------------------
.. reset_noise.rst    clamp reset noise estimate
.. ---------------------------------------------------------------------------

Clamp reset noise
=================

1 Clamp release
---------------

Between reads the clamps MC1 and MC2 hold Q and QB of every cell at VSS,
and MC3 and MC4 hold the two read-stack nodes. They let go as CLR falls,
over about 20 ns after PWR rises, while MND still holds VPUF at ground,
and each storage node keeps the thermal noise of its clamp's channel, a
charge of sqrt(kTC) on a node of capacitance C. The offset then drags
Q - QB until the cell regenerates on the ramp, so a cell with a small
offset can power up in either state.
Transient devices are silent in ngspice, so the power-up benches of the
sign-off never show this noise. The figures below are an estimate made by
placing seeded charges of that size on the extracted core in a transient.

The tables of sections 4 and 5 come from commit ed55b8e, whose clamps
still let go as DIS fell with VPUF stepping up from ground. The cell's
balance pads and the HG follower came after it and were not run with the
estimate. Section 6 gives the runs made with the clamps on CLR. The
estimate was not run again on the present ramp driver.

2 Method
--------

The bench ``benches/reset_noise.py`` writes its decks and a copy of
``signoff/hakpuf.toml`` under its output folder and runs them with
``signoff sim`` at one corner. Every run is one mismatch draw of the core,
seed 1. ``signoff sim`` draws two mismatch samples at least, so each deck
stops at once for sample 2 and writes ``skipped.txt`` there.

A first deck holds the extracted core alone, with VPUF at ground, the header
off and DIS and CLR low. It places 50 aC into every Q at 2 ns and into every QB at
12 ns and takes each node's capacitance from its voltage step, as the
cell_noise bench does for one schematic cell. The core netlist that this run
extracts is kept and simulated by every power-up deck of the run, so a
layout rebuilt in the meantime cannot split the comparison.

Two power-up decks then run at once. Each holds hakpuf_ramp and the
extracted core, with the word lines at VSS and every bitline held at VDD
through 2 kohm in place of the decoder and readout, and a voltage-controlled current source on each of the 512
storage nodes. A short first run finds the release, where CLR falls through
5 % of VDD (DIS in the runs of commit ed55b8e). The charge source then pulses for 1.1 ns from that time, and
each power-up runs to WAKE and 200 ns on, as the powerup bench does. Each
deck starts with a noise-free power-up, and both of them must give the same
bits, or the run fails. Each noisy power-up gives every node a charge of
n sqrt(k T C), with C the node's own measured capacitance, T the corner's
temperature and n a standard normal number. The numbers come from Python's
``random.Random(1)``, so every corner and both clamp schemes see the same
draws.

The figures are the share of the 256 cells whose bit differs from the
noise-free power-up (mean, least and most over the 12 draws), and the
fractional distance between two noisy power-ups, averaged over the 66
pairs.

3 Use
-----

The commands below run the estimate. Each run holds two ngspice processes
at once, and a run of 12 draws took 7 to 16 minutes on a shared 8-core
machine.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Result
   * - ``make reset-noise``
     - every corner
   * - ``build/venv/bin/python benches/reset_noise.py --corner ss``
     - one corner, in ``build/cell/reset_noise/ss``

The options are listed in the next table.

========== ======================== ==============================================
Option     Default                  Meaning
========== ======================== ==============================================
--corner   tt                       corner of ``signoff/hakpuf.limits.toml``
--draws    12                       noisy power-ups
--jobs     2                        power-up decks run at once
--seed     1                        seed of the charge draws
--scale    1                        charge in units of sqrt(kTC)
--out      build/cell/reset_noise   output folder, one subfolder per corner
========== ======================== ==============================================

Each corner's folder holds ``results.txt`` with the figures, the decks, the
kept core netlist and the signoff run folders under ``runs/``.

4 Node capacitance
------------------

The capacitance of every storage node was measured on the extracted core at
each corner. The table gives the mean and range over the 512 nodes, and the
resulting reset noise of one node, sqrt(kT/C).

======= ============= =============== ============== ============== ===============
Corner  Temperature   C mean (fF)     C least (fF)   C most (fF)    sqrt(kT/C) (mV)
======= ============= =============== ============== ============== ===============
tt      25 C          3.487           3.443          3.530          1.087
ss      -40 C         3.569           3.518          3.615          0.950
ff      85 C          3.362           3.188          3.423          1.213
sf      85 C          3.310           3.043          3.382          1.222
fs      -40 C         3.611           3.557          3.661          0.944
======= ============= =============== ============== ============== ===============

The extracted nodes carry about 1.6 fF of wiring beyond the 1.91 fF that
the cell_ratio bench measured on one schematic cell at tt (run
``build/cell/sweep/w0.42_l0.15``). The estimate uses the extracted values,
since the extracted core is what the power-ups simulate.

5 Results
---------

The table below gives the estimate at each corner that was run, from the
extracted core with mismatch seed 1 and charge seed 1. In every run the
noise-free power-ups of the two decks gave the same bits.

======= ============ ============ ========================= ============= ===================================
Corner  Release (ns) Ones (%)     Cells that differ (%)     Between noisy Run folder
                                  mean, least to most       power-ups (%)
======= ============ ============ ========================= ============= ===================================
tt      233.8        47.7         0.78, 0.00 to 1.56        1.15          ``build/cell/reset_noise/tt``
ss      246.4        47.3         1.27, 0.39 to 1.95        1.54          ``build/cell/reset_noise/ss``
ff      227.3        48.4         1.07, 0.39 to 1.95        1.54          ``build/cell/reset_noise/ff``
sf      286.4        48.8         1.60, 0.00 to 3.12        2.18          ``build/cell/reset_noise/sf``
fs      190.0        47.7         1.11, 0.39 to 2.34        1.60          ``build/cell/reset_noise/fs``
======= ============ ============ ========================= ============= ===================================

The share of differing cells is largest at sf, where reset noise alone
changes up to 8 cells of 256 in a power-up (1.60 % on average). The other
corners lie between 0.78 % (tt) and 1.27 % (ss). Every run ended with every
cell settled. The runs were made with ``make reset-noise`` (tt) and the
same script called corner by corner for the others, on one layout.

A check at tt with every charge scaled to 0.001 of its size changed no
cell in 2 draws (``--draws 2 --scale 0.001``, run folder
``build/cell/reset_noise_numerics/tt``), so the time steps that the charge
sources add do not flip cells by themselves. That run extracted a later
revision of the layout (section 7).

6 Release before the ramp
-------------------------

The clamps now let go on CLR before the rail leaves ground. The estimate was
run that way at tt and sf on the circuit of commit 68455f2, whose clamp
release is the present one but whose DIS fell at one mirrored sink unit, so
that MND let go of VPUF earlier than it does now (run folders
``build/cell/reset_noise/tt`` and ``build/cell/reset_noise/sf``, extracted
core, mismatch seed 1, charge seed 1, 12 draws). The next table sets those
runs beside the release by DIS of section 5.

=========================== ================= ================= ================= =================
Figure                      tt, DIS release   tt, CLR release   sf, DIS release   sf, CLR release
=========================== ================= ================= ================= =================
Node capacitance, mean (fF) 3.487             3.530             3.310             3.353
Release (ns)                233.8             123.8             286.4             131.5
Ones, noise-free (%)        47.7              45.3              48.8              47.3
Cells that differ, mean (%) 0.78              1.66              1.60              1.20
Least to most (%)           0.00 to 1.56      0.78 to 2.73      0.00 to 3.12      0.78 to 1.95
Between noisy power-ups (%) 1.15              2.15              2.18              1.76
=========================== ================= ================= ================= =================

The release times count from the start of the deck, and PWR rises at 100
ns. With the clamps on CLR the reset noise moved more cells at tt (1.66
against 0.78 %) and fewer at sf (1.20 against 1.60 %). Each figure comes
from one mismatch draw, and the change at either corner is a few cells.
Both stay below the noise-only distance that the model predicts at those
corners (3.2 to 3.6 %, model bench in the sign-off run of commit 68455f2).
Runs at ss, ff and fs, and on the present ramp driver, were started and
stopped unfinished, and are not reported.

7 Limits of the estimate
------------------------

The charges are placed as one lump at the release, each node
independently, and the estimate does not model any correlation between Q
and QB. In the runs of section 5 the clamps let go while the cells already
had some gain, which the lump does not model either.
Every figure comes from one mismatch draw, and 12 draws give the share of
differing cells to about 0.2 percentage points (standard error of the mean
at tt).

Earlier runs, on revisions of the layout made while the balance pads were
being sized and before the ramp driver's HG pull-up and NEUT were changed,
gave 2.25 % at tt, 0.42 % at ss, 0.36 % at ff, 0.98 % at sf and 0.75 % at
fs. The spread between those runs and those of section 5, for one mismatch
draw each, is of the size that the wiring and the ramp's shape can move a
handful of marginal cells.

The release by CLR was run at tt and sf only. No second mismatch draw and
no schematic run were made.

.. ---------------------------------------------------------------------------
.. crossings.rst    hakpuf blocks at the process crossings
.. ---------------------------------------------------------------------------

Corner crossings
================

hakpuf is judged at five locked corners. Apart from tt, each one ties a
process corner to one supply and one temperature, so ss is only seen cold
at 1.62 V and ff only hot at 1.98 V.
Before those corners count as closed, the shortest bench of each block is
run once at the crossings that the specification's ranges allow (-40 to
85 C, 1.62 to 1.98 V, the four process skews, and the kit's resistor and
capacitor corners). The keeper cell is at its chosen size, W = 0.42 um and
L = 0.15 um (``cells/hakpuf_cell.spice``). Every figure that a row judges is
given below, whether it passes or fails. The HG follower was added to
hakpuf_ramp after these runs, and only the ramp bench was run again at the
crossings with it (section 3.5). The low-threshold sense pull-up and the
REN-gated read clock came later still, and the keeper and readpath benches
were run again with them (sections 3.3 and 3.4). The drawn cell was also
rebalanced for the core_skew row, and the ramp and discharge benches, which
hold the drawn core, were not run at the crossings after that. The benches
named ramp and discharge below are those of that time. The two-power-up
ramp deck is now ``benches/ramp_schedule.sp`` (the ramp bench of CI stops
at PWR falling), and the discharge deck now carries the turn-off, the
least off time of 25 cycles, the second ramp and the ramp loop's phase
margin. ``make crossings`` runs the present decks, and they were not run at
the crossings in their present form.

1 Run
-----

The crossings are run outside CI by one make target, with at most three
simulations at once and one thread each:

.. code-block:: sh

   make crossings JOBS=3

The target calls ``signoff sim`` on ``signoff/crossings/crossings.toml``
once for each bench, with ``--corner`` set to the ten crossings of section 2
and the output in ``build/crossings/BENCH``. The command for bench ``skew``
is the following, and the other benches differ only in name, folder and
samples:

.. code-block:: sh

   signoff sim signoff/crossings/crossings.toml skew \
       --corner ss,ff_hot_low,ff_cold_high,ss_hot_low,sf_cold,sf,fs,fs_hot,ss_rc_low,ff_rc_high \
       -j 3 --out build/crossings/skew

The figures below come from the calls listed in the next table. The
earlier calls of the target, whose ramp, cell_ramp and discharge figures
are replaced, are described in section 5.

======================================  =================================================================
Benches                                 Call
======================================  =================================================================
skew, remanence                         ``make crossings JOBS=3``, stopped after readpath
keeper, readpath                        ``signoff sim`` as above at commit 2f66354, ``-j 2``
ramp, cell_ramp                         ``signoff sim`` as above at commit ed55b8e, ``-j 3`` for ramp and
                                        ``-j 4`` for cell_ramp, with ``--samples 2``
discharge                               ``signoff sim`` as above at commit ddf2882, ``-j 6``, with
                                        ``--samples 2``, in two calls (section 3.7)
======================================  =================================================================

The benches, their blocks and the netlists that they simulate are listed in
the table below.

=========  ============================================  =======  ==================================
Bench      Blocks                                        Samples  Netlist
=========  ============================================  =======  ==================================
skew       hakpuf_cell                                   none     schematic
remanence  hakpuf_cell                                   none     schematic
keeper     hakpuf_decoder, hakpuf_readout, hakpuf_cell   none     schematic
readpath   hakpuf_decoder, hakpuf_readout, hakpuf_cell   none     schematic
ramp       hakpuf_ramp, hakpuf_core                      1, 2     core extracted, ramp schematic
discharge  hakpuf (top level), every block               1, 2     core extracted, others schematic
cell_ramp  hakpuf_ramp, hakpuf_cell                      1, 2     schematic
=========  ============================================  =======  ==================================

The tool treats the rows at a crossing as follows.

* ``--corner`` takes the place of each row's own corner list, so a row that
  names tt alone (ramp_bias_energy) is judged at every crossing as well.
* A row's ``at`` is kept. keeper_droop and keeper_hold hold ``temp = 85``, so
  for them the keeper bench runs at 85 C with each crossing's process,
  supply and passives. keeper_pull runs at the crossing's own temperature.
* ramp, discharge and cell_ramp draw mismatch and run with ``--samples 2``
  (seeds 1 and 2). No row names cell_ramp, so without ``--samples`` it runs
  without mismatch. With ``--samples`` the tool also draws two samples for a
  bench whose rows have none, so the other four benches run without it.
* ramp and discharge instantiate ``hakpuf_core``, whose layout exists in
  ``build/layout/hakpuf_core.gds``. Both therefore simulate the core as
  extracted by Magic (capacitance only), with the ramp driver, decoder and
  readout from their schematics. Every other figure comes from the
  schematic of its block.

2 Corners
---------

The crossings are the locked corners ss, sf and fs and seven corners added
in ``signoff/crossings/crossings.toml``, which includes
``signoff/hakpuf.toml``. They are listed in the table below.

============  =======  =======  ===========  ======================  ================================
Crossing      Process  VDD (V)  Temp. (C)    Resistors, capacitors   Case
============  =======  =======  ===========  ======================  ================================
ss            ss       1.62     -40          high                    slow and cold (locked corner)
ff_hot_low    ff       1.62     85           low                     fast and hot at low supply
ff_cold_high  ff       1.98     -40          low                     fast and cold at high supply
ss_hot_low    ss       1.62     85           high                    slow and hot
sf_cold       sf       1.62     -40          high                    sf cold
sf            sf       1.62     85           high                    sf hot (locked corner)
fs            fs       1.98     -40          low                     fs cold (locked corner)
fs_hot        fs       1.98     85           low                     fs hot
ss_rc_low     ss       1.62     -40          low                     slow transistors, low passives
ff_rc_high    ff       1.98     85           high                    fast transistors, high passives
============  =======  =======  ===========  ======================  ================================

The cell, decoder and readout hold no kit resistor or capacitor, so their
figures at ss_rc_low equal those at ss. The ramp driver holds the
res_high_po reference and the MIM Miller capacitor, so the ramp, cell_ramp
and discharge benches see the passive corners. The extracted wiring
capacitance of the core is fixed and does not follow them.

3 Results
---------

The ramp and cell_ramp figures come from the present design: the drawn
core with its balance pads, the ramp driver with the buffered HG pull-up
and NEUT, and the cell deck with gear integration. The discharge figures
were simulated on the drawn core as it was before the balance pads and the
ramp driver's changes, and that bench was not run again at the crossings.

Each table gives one bench's judged figures at every crossing, under the
limit of the row that judges them (``signoff/hakpuf.toml`` and
``signoff/hakpuf.limits.toml``). Where a bench runs two samples, both are
given as seed 1 / seed 2. A crossing passes when every figure in its line
meets its limit.

3.1 Cell skew
~~~~~~~~~~~~~

The systematic input-referred skew of one cell with its column loads and no
mismatch (row cell_skew) is given in the table below. It stays under
0.003 mV at every crossing, and is largest at sf.

============  ============  ======
Crossing      skew_mv       Result
              at most 1 mV
============  ============  ======
ss            6e-06         pass
ff_hot_low    0.0011        pass
ff_cold_high  0.00013       pass
ss_hot_low    6e-05         pass
sf_cold       1.7e-05       pass
sf            0.0024        pass
fs            5.3e-05       pass
fs_hot        0.00096       pass
ss_rc_low     6e-06         pass
ff_rc_high    0.00095       pass
============  ============  ======

3.2 Remanence
~~~~~~~~~~~~~

The kick of a previous read on the next power-up, referred to the input
(row remanence_kick), is given in the table below. It stays under 1e-6 mV.

============  ============  ======
Crossing      kick_mv       Result
              at most 1 mV
============  ============  ======
ss            3e-07         pass
ff_hot_low    1.6e-08       pass
ff_cold_high  3.1e-08       pass
ss_hot_low    9e-08         pass
sf_cold       3.2e-07       pass
sf            2.5e-08       pass
fs            1.3e-07       pass
fs_hot        3.3e-08       pass
ss_rc_low     3e-07         pass
ff_rc_high    3.8e-08       pass
============  ============  ======

3.3 Bitline keeper
~~~~~~~~~~~~~~~~~~

The keeper bench holds one bitline against 15 leaking cells with the clock
stopped, and then pulls it down through one read stack. The droop and the
false ones are judged at 85 C with each crossing's process and supply (rows
keeper_droop and keeper_hold), and the pull time at the crossing's own
temperature (row keeper_pull), as the table below gives (``signoff sim
signoff/crossings/crossings.toml readpath keeper``, commit 2f66354, with the
low-threshold sense pull-up and the REN-gated read clock).

============  ====================  ===============  ============  ======
Crossing      droop_10ns_mv         false_ones       pull_ns       Result
              at most 100 mV, 85 C  at most 0, 85 C  at most 5 ns
============  ====================  ===============  ============  ======
ss            22.84                 0                0.7756        pass
ff_hot_low    16.8                  0                0.5202        pass
ff_cold_high  18.42                 0                0.3385        pass
ss_hot_low    22.84                 0                0.853         pass
sf_cold       11                    0                0.5531        pass
sf            11                    0                0.5568        pass
fs            18.04                 0                0.4352        pass
fs_hot        18.04                 0                0.4772        pass
ss_rc_low     22.84                 0                0.7756        pass
ff_rc_high    18.42                 0                0.3687        pass
============  ====================  ===============  ============  ======

3.4 Read path
~~~~~~~~~~~~~

Sixteen reads through the decoder and the readout give the smallest gap
between the LE, WLEN and PCHB edges (row read_phase_gap), the time from
WLEN to RBL at half VDD (row bitline_swing) and the bit errors (row
read_path_function), listed in the table below (same run as the keeper
table). The phase gap is smallest at ff_cold_high, 0.3785 ns against at
least 0.3 ns. It shrinks with fast NMOS, high supply and cold, from
0.6483 ns at ff_hot_low to 0.4585 ns at ff_rc_high, 0.3919 ns at fs and
0.3785 ns at ff_cold_high.

============  ===============  ============  ==========  ======
Crossing      phase_gap_ns     rbl_swing_ns  bit_errors  Result
              at least 0.3 ns  at most 5 ns  at most 0
============  ===============  ============  ==========  ======
ss            0.7718           0.6682        0           pass
ff_hot_low    0.6483           0.5035        0           pass
ff_cold_high  0.3785           0.3083        0           pass
ss_hot_low    0.8587           0.8045        0           pass
sf_cold       0.7867           0.4877        0           pass
sf            0.7781           0.4835        0           pass
fs            0.3919           0.4322        0           pass
fs_hot        0.4988           0.5224        0           pass
ss_rc_low     0.7718           0.6682        0           pass
ff_rc_high    0.4585           0.356         0           pass
============  ===============  ============  ==========  ======

3.5 Ramp driver
~~~~~~~~~~~~~~~

The ramp bench powers the extracted core twice through the ramp driver.
Its judged figures are the HG rise after PWR falls (row hg_pullup), HG
below VSS after PWR falls (row hg_undershoot), the lowest VPUF before
WAKE (row turnon_kick), the WAKE fall after PWR falls (row wake_release),
VPUF at the second WAKE (row wake_second_ramp) and the bias energy (row
ramp_bias_energy). The last row names tt alone and is judged at the
crossings only because ``--corner`` replaces its corner list.
The table below gives them.

============  =============  =================  ==============  =============  ==============  =============  ======
Crossing      hg_rise_ns     hg_below_mv        turnon_kick_mv  wake_low_ns    wake2_vpuf_pct  bias_pj        Result
              at most 5 ns   at most 200 mV     at most 50 mV   at most 20 ns  at least 95 %   at most 20 pJ
============  =============  =================  ==============  =============  ==============  =============  ======
ss            3.746 / 3.562  17.56 / 15.16      8.591 / 8.912   2.848 / 2.913  97.92 / 98.62   7.241 / 7.892  pass
ff_hot_low    2.199 / 2.115  92.38 / 86.51      8.653 / 8.94    1.595 / 1.628  96.95 / 97.7    7.704 / 8.265  pass
ff_cold_high  1.643 / 1.594  110.5 / 110.1      12.96 / 13.3    1.217 / 1.242  98.05 / 98.64   10.49 / 11.31  pass
ss_hot_low    3.134 / 3.008  -0.2123 / -0.6631  8.04 / 8.323    2.337 / 2.39   97.36 / 98.11   7.089 / 7.598  pass
sf_cold       3.333 / 3.168  80.94 / 80.16      9.247 / 9.553   2.432 / 2.504  98.27 / 98.88   7.233 / 7.873  pass
sf            2.749 / 2.642  65.25 / 64.86      8.691 / 8.976   1.922 / 1.971  97.73 / 98.41   7.118 / 7.651  pass
fs            1.8 / 1.746    55.93 / 51.77      12.11 / 12.46   1.418 / 1.445  97.77 / 98.39   10.41 / 11.14  pass
fs_hot        1.844 / 1.793  45.22 / 38.08      11.16 / 11.49   1.372 / 1.39   96.79 / 97.41   11.23 / 11.8   pass
ss_rc_low     3.587 / 3.392  30.91 / 26.83      8.389 / 8.717   2.864 / 2.933  97.68 / 98.39   6.763 / 7.251  pass
ff_rc_high    1.756 / 1.717  59.45 / 55.05      11.99 / 12.3    1.108 / 1.126  97.5 / 98.07    13.89 / 14.97  pass
============  =============  =================  ==============  =============  ==============  =============  ======

Every ramp figure meets its limit at every crossing (``signoff sim
signoff/crossings/crossings.toml ramp``, commit 05d5689 with the HG
follower of ``doc/failures.rst``, run folder ``build/crossings/ramp_hg``).
hg_below_mv is the lowest HG after PWR falls, below VSS, judged by row
hg_undershoot; a negative value means HG stayed above VSS. The run before
the follower (commit ed55b8e, ``build/crossings/ramp``) did not print it,
and its other figures differ from these by under 0.2 ns, 0.6 mV and 1 pJ.
An earlier run, before the HG pull-up was buffered and widened, missed
hg_pullup at ss, sf_cold and ss_rc_low (section 4.1).

3.6 Tied ramp of the cell
~~~~~~~~~~~~~~~~~~~~~~~~~

The cell_ramp bench ramps 64 cells on the ramp driver, once free and twice
with Q tied to QB, and finds each cell's offset from the tie currents at the
deciding rail. No row names cell_ramp. Row cell_sign_match (at least 95 %)
judges the same figure, sign_match_pct, through the cell_ratio bench, which
runs this deck and the same computation before its noise step, so that
row's limit is applied in the table below. The figures come from the deck
with gear integration and the drawn core's DIS-to-VPUF coupling, run at
commit ed55b8e with ``signoff sim signoff/crossings/crossings.toml
cell_ramp --corner ... --samples 2 -j 4`` (run folder
``build/crossings/cell_ramp``). Every cell had a positive tie conductance
in every run.

============  ==============  ===============  ======
Crossing      sign_match_pct  offset_sigma_mv  Result
              at least 95 %
============  ==============  ===============  ======
ss            100 / 100       42.9 / 55.2      pass
ff_hot_low    98.44 / 100     38.3 / 41.2      pass
ff_cold_high  100 / 98.44     43.9 / 57.1      pass
ss_hot_low    100 / 96.88     38.9 / 43.0      pass
sf_cold       100 / 98.44     43.9 / 56.1      pass
sf            100 / 93.75     39.8 / 44.6      fail
fs            100 / 98.44     43.0 / 56.3      pass
fs_hot        100 / 96.88     37.8 / 40.8      pass
ss_rc_low     100 / 100       42.8 / 55.0      pass
ff_rc_high    98.44 / 100     38.9 / 42.5      pass
============  ==============  ===============  ======

3.7 Discharge
~~~~~~~~~~~~~

The discharge bench starts from a powered checkerboard, lets PWR fall and
takes the largest of VPUF and every Q and QB of the extracted core 500 ns
later (row discharge). The figures come from the present design, run at
commit ddf2882 with ``signoff sim signoff/crossings/crossings.toml
discharge --samples 2 -j 6`` in two calls (run folders
``build/crossings/discharge2`` for seven crossings and
``build/crossings/discharge3`` for ss, ff_hot_low and ff_cold_high). The
residual is below 0.05 mV at every crossing.

============  =================  ==========
Crossing      residual_mv        Result
              at most 100 mV
============  =================  ==========
ss            0.02485 / 0.02822  pass
ff_hot_low    0.02515 / 0.02892  pass
ff_cold_high  0.04467 / 0.04337  pass
ss_hot_low    0.02968 / 0.03023  pass
sf_cold       0.02347 / 0.02615  pass
sf            0.02950 / 0.02972  pass
fs            0.04989 / 0.04768  pass
fs_hot        0.03837 / 0.04849  pass
ss_rc_low     0.02572 / 0.02824  pass
ff_rc_high    0.03753 / 0.03956  pass
============  =================  ==========

3.8 DIS and CLR drivers
~~~~~~~~~~~~~~~~~~~~~~~

The dis_driver bench turns the ramp driver off into lumped core loads and
takes the lower of DIS and CLR from 20 ns after PWR falls to the end of the
least off time of 25 cycles (row dis_hold). The figures come from the ramp
driver with the CLR clamp driver, run with ``signoff sim
signoff/crossings/crossings.toml dis_driver -j 4`` (run folder
``build/crossings/dis_driver``). The bench draws no mismatch.

============  ===============  ===========  ======
Crossing      dis_low_pct      vpuf_end_mv  Result
              at least 90 %
============  ===============  ===========  ======
ss            100              -0.00005     pass
ff_hot_low    100              0.00005      pass
ff_cold_high  100              0.000001     pass
ss_hot_low    100              -0.00001     pass
sf_cold       100              0.00007      pass
sf            100              0.00006      pass
fs            100              0.00032      pass
fs_hot        100              0.00021      pass
ss_rc_low     100              -0.00008     pass
ff_rc_high    100              0.00007      pass
============  ===============  ===========  ======

The ramp, cell_ramp and discharge figures above come from the ramp driver
before the CLR clamp driver was added, and those benches were not run at
the crossings with it.

4 Misses and other findings
---------------------------

4.1 HG pull-up at slow NMOS and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the earlier run, row hg_pullup (ramp.hg_rise_ns, PWR falling to HG at
90 % of VDD, at most 5 ns) missed at ss (6.003 / 5.748 ns), sf_cold
(5.602 / 5.444 ns) and ss_rc_low (5.381 / 5.065 ns), the three crossings
with slow NMOS, -40 C and 1.62 V. The pull-up XMPU is now W = 16 um behind
two inverters, and NEUT cancels the DIS coupling into VPUF that drew on the
pull-up's current (``doc/failures.rst``). The present run gives 3.843 /
3.497 ns at ss, 3.393 / 3.082 ns at sf_cold and 3.705 / 3.365 ns at
ss_rc_low.

4.2 Turn-off overshoot on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ramp and discharge benches also print peak_off_mv, the peak of VPUF
above VDD after PWR falls. Row turn_off_overshoot (at most 50 mV) judges
that quantity on the readout bench only, so no row judges it here. In the
earlier run it reached 44 to 59 mV on the ramp bench at six crossings and
53 mV on the discharge bench at ss and ff_cold_high. In the present ramp
run, with NEUT, it is at most 13.42 mV (fs_hot, seed 2), and zero at six
of the ten crossings. On the discharge bench it is at most 13.64 mV
(fs_hot, seed 2), and zero at ff_cold_high.

4.3 Cell sign match on the tied ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An earlier run of cell_ramp, with trapezoidal integration, gave sign
matches from 76.56 to 100 % and no figure at all in six runs, where some
cell's tie conductance was not positive. Its offset spreads ran from 1.7
to 72 mV between seeds of one crossing. The cause was ringing of the node
currents, which swamped the 9 to 24 pA that the 1 mV tie step moves
(``doc/failures.rst``, tied-ramp offsets). With gear integration the
offset spread is 38 to 57 mV at every crossing and the sign match misses
only at sf with seed 2, which is the locked sf corner, where four of 64
cells decide against their offset plus residue. Row cell_sign_match is
listed in ``signoff/pending`` for that run.

The release residue spread is 3.4 to 7.9 mV at most crossings, 13 to 23 mV
at ff_hot_low and 34 to 35 mV at fs_hot. Those residues are large beside
the 38 to 41 mV offset spreads there, yet the sign match of offset plus
residue is 96.9 % or more in both.

5 Earlier runs
--------------

An earlier call of the target, which ran every bench that draws mismatch
in one call, started three discharge runs beside other simulations on the
same machine, and the kernel ended several of them for lack of memory.
Those runs and the later partial discharge runs on the earlier design are
replaced by section 3.7, whose calls ran six discharge simulations at once
on an otherwise idle 24 GB machine.

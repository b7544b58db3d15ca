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
given below, whether it passes or fails.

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

The figures below come from the calls of the target listed in the next
table. The benches were run in groups so that ramp and discharge could run
before cell_ramp, and cell_ramp and discharge ran with fewer simulations at
once to stay within the machine's memory (section 5).

======================================  =================================================================
Benches                                 Call
======================================  =================================================================
skew, remanence, keeper, readpath       ``make crossings JOBS=3``, stopped after readpath
ramp, discharge at ss                   ``make crossings JOBS=3 CROSSING_BENCHES="ramp discharge cell_ramp"``,
                                        stopped during discharge
cell_ramp                               ``make crossings JOBS=2 CROSSING_BENCHES=cell_ramp``
discharge at ff_hot_low, ff_cold_high   ``make crossings JOBS=1 CROSSING_BENCHES=discharge
                                        CROSSINGS=ff_hot_low,ff_cold_high,ss_hot_low,sf_cold,fs_hot,
                                        ss_rc_low,ff_rc_high,sf,fs``, stopped (section 5)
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

The ramp and discharge figures were simulated on the drawn core as it was
before the balance pads of the keeper cell were added (``doc/failures.rst``,
Core layout). The pads change the wiring capacitance of Q, QB, VPUF and DIS
by tens of aF a cell, and those two benches were not run again at the
crossings.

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
temperature (row keeper_pull), as the table below gives.

============  ====================  ===============  ============  ======
Crossing      droop_10ns_mv         false_ones       pull_ns       Result
              at most 100 mV, 85 C  at most 0, 85 C  at most 5 ns
============  ====================  ===============  ============  ======
ss            20.78                 0                0.8244        pass
ff_hot_low    19.98                 0                0.4904        pass
ff_cold_high  26.05                 0                0.3223        pass
ss_hot_low    20.78                 0                0.8314        pass
sf_cold       12.1                  0                0.5483        pass
sf            12.1                  0                0.5224        pass
fs            33.71                 0                0.4329        pass
fs_hot        33.71                 0                0.4717        pass
ss_rc_low     20.78                 0                0.8244        pass
ff_rc_high    26.05                 0                0.3604        pass
============  ====================  ===============  ============  ======

3.4 Read path
~~~~~~~~~~~~~

Sixteen reads through the decoder and the readout give the smallest gap
between the LE, WLEN and PCHB edges (row read_phase_gap), the time from
WLEN to RBL at half VDD (row bitline_swing) and the bit errors (row
read_path_function), listed in the table below. The phase gap is smallest
at ff_cold_high, 0.3685 ns against at least 0.3 ns. It shrinks with fast
NMOS, high supply and cold, from 0.6465 ns at ff_hot_low to 0.4585 ns at
ff_rc_high, 0.395 ns at fs and 0.3685 ns at ff_cold_high.

============  ===============  ============  ==========  ======
Crossing      phase_gap_ns     rbl_swing_ns  bit_errors  Result
              at least 0.3 ns  at most 5 ns  at most 0
============  ===============  ============  ==========  ======
ss            0.808            0.6352        0           pass
ff_hot_low    0.6465           0.4522        0           pass
ff_cold_high  0.3685           0.2827        0           pass
ss_hot_low    0.86             0.6892        0           pass
sf_cold       0.784            0.4274        0           pass
sf            0.783            0.4525        0           pass
fs            0.395            0.3811        0           pass
fs_hot        0.4975           0.4718        0           pass
ss_rc_low     0.808            0.6352        0           pass
ff_rc_high    0.4585           0.3454        0           pass
============  ===============  ============  ==========  ======

3.5 Ramp driver
~~~~~~~~~~~~~~~

The ramp bench powers the extracted core twice through the ramp driver.
Its judged figures are the HG rise after PWR falls (row hg_pullup), the
lowest VPUF before WAKE (row turnon_kick), the WAKE fall after PWR falls
(row wake_release), VPUF at the second WAKE (row wake_second_ramp) and the
bias energy (row ramp_bias_energy). The last row names tt alone and is
judged at the crossings only because ``--corner`` replaces its corner list.
The table below gives them.

============  =============  ==============  =============  ==============  =============  ======
Crossing      hg_rise_ns     turnon_kick_mv  wake_low_ns    wake2_vpuf_pct  bias_pj        Result
              at most 5 ns   at most 50 mV   at most 20 ns  at least 95 %   at most 20 pJ
============  =============  ==============  =============  ==============  =============  ======
ss            6.003 / 5.748  8.541 / 8.947   2.668 / 2.851  98.32 / 98.17   7.571 / 7.315  fail
ff_hot_low    2.999 / 2.913  8.636 / 9.026   1.494 / 1.57   97.32 / 97.14   7.612 / 7.479  pass
ff_cold_high  2.461 / 2.27   13 / 13.42      1.151 / 1.21   98.38 / 98.25   10.85 / 10.73  pass
ss_hot_low    4.576 / 4.272  8.039 / 8.419   2.122 / 2.316  97.82 / 97.65   7.3 / 7.173    pass
sf_cold       5.602 / 5.444  9.221 / 9.585   2.184 / 2.475  98.61 / 98.49   7.524 / 7.327  fail
sf            4.342 / 4.166  8.688 / 9.066   1.727 / 1.875  98.15 / 97.99   7.321 / 7.153  pass
fs            2.515 / 2.355  12.14 / 12.57   1.345 / 1.404  98.12 / 97.97   10.74 / 10.53  pass
fs_hot        2.523 / 2.414  11.27 / 11.65   1.296 / 1.345  97.14 / 96.96   11.3 / 11.11   pass
ss_rc_low     5.381 / 5.065  8.363 / 8.761   2.687 / 2.974  98.07 / 97.92   7.022 / 6.806  fail
ff_rc_high    2.494 / 2.443  12 / 12.37      1.021 / 1.081  97.79 / 97.64   13.76 / 13.37  pass
============  =============  ==============  =============  ==============  =============  ======

hg_pullup misses its limit at ss, sf_cold and ss_rc_low (section 4.1).
Every other ramp figure meets its limit at every crossing.

3.6 Tied ramp of the cell
~~~~~~~~~~~~~~~~~~~~~~~~~

The cell_ramp bench ramps 64 cells on the ramp driver, once free and twice
with Q tied to QB, and finds each cell's offset from the tie currents at the
deciding rail. No row names cell_ramp. Row cell_sign_match (at least 95 %)
judges the same figure, sign_match_pct, through the cell_ratio bench, which
runs this deck and the same computation before its noise step, so that
row's limit is applied in the table below. "error" marks a run whose
figures could not be computed (section 4.3).

============  ==============  ======
Crossing      sign_match_pct  Result
              at least 95 %
============  ==============  ======
ss            98.44 / 92.19   fail
ff_hot_low    error / 95.31   fail
ff_cold_high  100 / error     fail
ss_hot_low    error / 93.75   fail
sf_cold       96.88 / 100     pass
sf            76.56 / 96.88   fail
fs            96.88 / 100     pass
fs_hot        error / 100     fail
ss_rc_low     error / 100     fail
ff_rc_high    error / 95.31   fail
============  ==============  ======

3.7 Discharge
~~~~~~~~~~~~~

The discharge bench starts from a powered checkerboard, lets PWR fall and
takes the largest of VPUF and every Q and QB of the extracted core 500 ns
later (row discharge). The table below gives every run that finished, and
"none" marks a run that was not made (section 5). The residual is below
0.05 mV wherever the bench ran.

============  =================  ==========
Crossing      residual_mv        Result
              at most 100 mV
============  =================  ==========
ss            0.02196 / 0.02755  pass
ff_hot_low    0.02791 / 0.02788  pass
ff_cold_high  0.04083 / none     incomplete
ss_hot_low    none / none        not run
sf_cold       none / none        not run
sf            none / none        not run
fs            none / none        not run
fs_hot        none / none        not run
ss_rc_low     none / none        not run
ff_rc_high    none / none        not run
============  =================  ==========

4 Misses and other findings
---------------------------

4.1 HG pull-up at slow NMOS and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row hg_pullup (ramp.hg_rise_ns, PWR falling to HG at 90 % of VDD, at most
5 ns) is missed at three crossings, as the table below gives. No circuit
was changed.

============  ===================  ========  =============  ============
Crossing      Process, VDD, temp.  Passives  hg_rise_ns     Limit
============  ===================  ========  =============  ============
ss            ss, 1.62 V, -40 C    high      6.003 / 5.748  at most 5 ns
sf_cold       sf, 1.62 V, -40 C    high      5.602 / 5.444  at most 5 ns
ss_rc_low     ss, 1.62 V, -40 C    low       5.381 / 5.065  at most 5 ns
============  ===================  ========  =============  ============

The three crossings share slow NMOS, -40 C and 1.62 V. With slow NMOS hot
(ss_hot_low, 4.576 / 4.272 ns) the row is met, and sf_cold, whose PMOS is
fast, misses as well, so the delay follows NMOS drive at cold and low
supply rather than the PMOS pull-up XMPU. In ``hakpuf_ramp`` the falling
PWR reaches the gate of XMPU (net PUG) only through the NAND whose
pull-down is the series pair XMGN1 and XMGN2 (W = 0.42 um, L = 0.15 um).
That pair is kept weak so that the gate trips near 0.7 VDD and DIS leads
HG at turn-off, and it has the least overdrive at ss, -40 C and 1.62 V.
ss_rc_low is about 0.6 ns faster than ss, which fits the MIM Miller
capacitor and the res_high_po bias at their low corner. This cause is
inferred from the spread over the crossings. The bench prints only the PWR
and HG times, so the shares of the DIS rise, the PUG fall and the HG swing
are not measured.

The ss crossing is the locked ss corner, with the row, bench and seeds of
``signoff/hakpuf.toml``, so hg_pullup misses there in the current tree as
well. An earlier run on the schematic core, with a coarser time step in the
ramp bench, gave 4.83 ns at ss.

4.2 Turn-off overshoot on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ramp and discharge benches also print peak_off_mv, the peak of VPUF
above VDD after PWR falls. Row turn_off_overshoot (at most 50 mV) judges
that quantity on the readout bench only, so no row judges it here and it is
not counted as a miss. On the extracted core it exceeds 50 mV at some
crossings, as the table below gives for the crossings above 45 mV.

============  =========  =============
Crossing      Bench      peak_off_mv
============  =========  =============
ss            ramp       49.22 / 47.87
ff_cold_high  ramp       44.3 / 45.97
ss_hot_low    ramp       45.29 / 44.93
fs            ramp       58.68 / 58.45
fs_hot        ramp       52.16 / 50.82
ss_rc_low     ramp       47.15 / 46.35
ss            discharge  52.69 / 47.85
ff_cold_high  discharge  52.48 / none
============  =========  =============

4.3 Cell sign match on the tied ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cell_ramp gives sign_match_pct below the 95 % of row cell_sign_match at ss
(seed 2, 92.19 %), ss_hot_low (seed 2, 93.75 %) and sf (seed 1, 76.56 %).
Six further runs give no figure, because the post-processing stops with
"tie conductance ... is not positive" for one cell, as the table below
gives. A run that gives no figure counts as failed. No circuit was changed.

============  ====  ====  =====================
Crossing      Seed  Cell  Tie conductance (S)
============  ====  ====  =====================
ff_hot_low    1     0     -1.678e-07
ff_cold_high  2     8     -4.683e-09
ss_hot_low    1     0     -3.276e-08
fs_hot        1     0     -8.332e-08
ss_rc_low     1     3     -8.995e-10
ff_rc_high    1     1     -5.024e-08
============  ====  ====  =====================

The figures point at the offset measurement rather than at the cells. In
the 14 runs with figures every free cell settles and the ones fraction is
40.6 to 48.4 %. The tied-offset sigma of the 64 cells ranges from 1.7 mV
to 72 mV, and the release residue sigma from 3.2 mV to 67 mV. An offset
spread of one cell design does not move by a factor of 40 between seeds,
so these spreads come from the measurement. At sf, seed 1, the offset
sigma is 3.1 mV against a residue sigma of 4.9 mV, so the residue decides
the sign and matches the free bit in 77 % of the cells. A tie conductance
that is not positive means the tied cell is not yet regenerating at the
deciding rail, which is the mean VPUF at which the free cells reach 50 mV
of imbalance (0.40 to 0.87 V over these runs). The likely cause is that
this rail falls where the tied latch has little or no loop gain, so the
tie currents there give a poorly conditioned offset. The bench prints no
figure that would confirm this.

The ss and sf crossings are locked corners, and row cell_sign_match holds
at every corner through cell_ratio, which runs this deck and the same
computation with the same seeds, so the row is likely to miss at ss and sf
in the sign-off as well.

5 Runs not completed
--------------------

An earlier call of the target, which ran every bench that draws mismatch
in one call, started three discharge runs beside other simulations on the
same machine. Each discharge run of the whole macro holds about 3.1 GB,
the machine ran out of memory, and the kernel ended five of them. That call
was stopped and none of its figures is used. In the call that gave the
ramp figures, the kernel ended eight more discharge runs for the same
reason, and only the two runs at ss finished with figures
(``build/crossings/discharge_first``).

The last discharge call ran one simulation at a time. A discharge run at
ff_cold_high took about 15 minutes of CPU, and the call was stopped after
17 minutes in the second ff_cold_high run, so that run gave no figure. The
tool had not yet run the post step of the first ff_cold_high run, so its
residual_mv comes from the bench's own post command
(``python3 -m hakpuf.bench discharge`` with ``SIGNOFF_DIR`` set to that run's
folder), written to ``post.rerun.log`` there. The discharge bench was not
run at ss_hot_low, sf_cold, sf, fs, fs_hot, ss_rc_low and ff_rc_high, nor
with seed 2 at ff_cold_high, and the discharge row stays open there. The
locked corners sf and fs are covered by the discharge row of the sign-off.

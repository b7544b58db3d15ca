.. ---------------------------------------------------------------------------
.. design_review.rst    review findings, fixes and covering runs
.. ---------------------------------------------------------------------------

Design review
=============

The architecture was reviewed against the specification before design work,
and a second reading of the plan added five cases (R1 to R5). R6 came from
the array's temperature distance at the fast corners. Findings 14 to 21
come from a review of the first cut, by reading its netlists and running its
short benches, and findings 22 to 27 from a reading of the changed plan.
Findings 28 to 35 come from a review of release 0.3 by a clean-clone CI run
and short runs of its benches, findings 36 to 40 from a reading of the
plan for the releases after it, and findings 41 to 43 from short decks of
the idle macro, the readout's supply current and the powerup deck with
supply noise. The table gives each failing case in short,
its severity, the fix or the reason for none, and the test or run that
covers it. A case that is covered only in part stands in
``signoff/pending``, and a finding whose fix belongs to a later release is
marked open with that release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Rows with samples and no corners ran at tt only, so six rows meant
       for every corner were judged at tt.
     - high
     - The locked rows list all five corners.
     - ``signoff run signoff/hakpuf.toml`` lists items at ss, ff, sf and fs
       for ones_fraction, supply_distance, discharge, function and
       ramp_stability.
   * - 2
     - WAKE from an inverter on VPUF trips a PMOS threshold below VDD, so
       early words read 0 at ss.
     - high
     - WAKE comes from a header replica on VPUF with its gate on HG. HG is
       never forced low.
     - Project row first_read_rail (readout.vpuf_first_wl_pct, at least
       95 %) at every corner; row wake_second_ramp (discharge bench, second
       power-up after the least off time of 25 cycles).
   * - 3
     - Kind models runs no DRC, LVS or extraction, so a broken drawn core
       would pass.
     - high
     - The drawn core gets its own analog configuration,
       ``signoff/hakpuf_core.toml``, with DRC, LVS and capacitance
       extraction.
     - ``signoff run signoff/hakpuf_core.toml``: Magic and KLayout DRC,
       netgen LVS and the core_discharge row. The planted missing via
       (``tests/faults/clr_via.patch``) is caught by LVS.
   * - 4
     - Model agreement against a separate mismatch run misses 4 points by
       chance about 17 % of the time.
     - high
     - The agreement bench feeds the model the seed's own 256 cells, tied
       on the temperature bench's netlist after every device so that the
       draw is unchanged.
     - Row model_agreement (agreement bench, 0.78 pp at tt with both seeds
       in ``signoff sim``).
   * - 5
     - With corners listed, a sign-off needs about 86 core power-ups and
       nears the 30-minute CI aim before extraction and faults.
     - high
     - CPU budgets per bench. Faults are aimed at short benches; the
       planted clamp fault reruns only the discharge bench.
     - CPU times and the CI time in ``README.md``. One core power-up took
       about 136 s at ss against 90 s, and one readout run 855 s at ss
       against 250 s, when the finding was made. With the budgets of
       finding 22 a power-up took at most 39.3 s at tt and 54.6 s at ss,
       timed alone at commit dedc9ce, and a readout run at most 291 s in
       the CI run of b5183b9 (``README.md``, section 5).
   * - 6
     - Small mV figures under 3 % of their limit are taken as misprinted
       units.
     - medium
     - residual_mv, ramp_dip_mv and the other small mV figures are listed
       under ``as_printed``.
     - discharge and readout rows read their figures at every corner.
   * - 7
     - A clock stopped low with REN high lets 15 leaking read stacks pull a
       0 column to the trip point in about 2 us at ff and 85 C.
     - medium
     - A weak PMOS half-keeper on each RBL, gated by the sense output.
     - Project rows keeper_droop and keeper_hold (ff and fs at 85 C) and
       keeper_pull (every corner), keeper bench.
   * - 8
     - At turn-off VPUF floated while HG swung through CM and overshot to
       about 2.2 V at ff.
     - medium
     - DIS rises straight after PWR falls, and the HG pull-up waits for
       DIS, so MND holds VPUF for the whole HG swing. Raising DIS only as HG
       passed the header threshold still gave 70 to 470 mV of overshoot,
       because the header cannot hold the rail against CM within a
       nanosecond.
     - Project row turn_off_overshoot (discharge.peak_off_mv, at most
       50 mV) at every corner.
   * - 9
     - A registered REN would return word n-1 in place of word n.
     - medium
     - The macro has no input register. A and REN act in the cycle in
       which they are launched.
     - Rows function_typical and function, readpath bench.
   * - 10
     - A 4 mV systematic skew at 20 mV offset sigma moves the ones
       fraction to 58 %.
     - medium
     - A 1 mV skew budget at every corner, measured without mismatch with
       the array loads. The cell's offset sigma is 56 mV at tt, which
       widens the margin.
     - Project row cell_skew (skew bench) at every corner, and row
       core_skew on the drawn cell (``signoff/hakpuf_core.toml``, tt, ss
       and ff).
   * - 11
     - A plain long-channel ramp sink spreads about 4 to 1 over corners.
     - medium
     - IR is mirrored from a PWR-enabled res_high_po branch. The ramp bench
       measured 0.66 to 1.51 us over the corners, about 2.3 to 1.
     - Project row ramp_time (readout.ramp_us, 0.5 to 2.0 us) at every
       corner.
   * - 12
     - A cell still regenerating counted as 0 and could hide an unsettled
       array.
     - low
     - A cell that is neither 1 nor 0 by 0.5 VDD fails the run.
     - ``tests/test_bits.py`` unsettled-cell tests; every array bench reads
       its bits through ``hakpuf.bits``.
   * - 13
     - The between-class figure compares two dies of one draw, not two
       seeds.
     - low
     - The uniqueness bench prints each die's ones fraction beside the
       distance. The datasheet will state it.
     - uniqueness bench output.
   * - 14
     - The offset that chose the keeper size was a zero-volt probe's
       current at a fixed rail. Its sign matched the powered-up bit in only
       48 to 62 % of cells.
     - high
     - Offsets come from the tied ramp: Q and QB of each cell tied while
       the ramp driver ramps the rail, the tie current at the deciding rail
       over the tie conductance, plus the residue that the DIS release
       leaves on Q - QB in a free ramp. The keeper was swept again on that
       figure (``make keeper-sweep``) and W = 0.42 um, L = 0.15 um kept.
       The sweep was repeated with the bench's gear integration and again
       chose the minimum size (``README.md``, section 4).
     - Project row cell_sign_match (model bench, at least 95 %) at every
       corner. The deck with rows 4 to 15 of the array free misses it at sf
       with seed 2 (93.75 %), kept as row cell_sign_match_array and listed
       in ``signoff/pending``.
   * - 15
     - The noise cell had nothing holding Q = QB, so .noise ran at a
       resolved point with a pole that no ramp sees.
     - medium
     - A 1 MH inductor across Q and QB holds them equal at DC only. The
       spectrum of Q - QB is integrated with the weight of the decision
       window that the ramp sets, and the figure is labelled an estimate.
     - Project row cell_held_imbalance (at most 1 mV) at every corner.
   * - 16
     - A whole sign-off took about 200 CPU-minutes before extraction, the
       model and the sequencer.
     - high
     - KLU on every bench without .noise, identity benches ending once
       every cell has resolved, the readout ending 50 ns after PWR falls
       except at tt, and CPU budgets per run and for the whole sign-off
       (finding 28).
     - CPU and memory table of ``README.md``.
   * - 17
     - With the core's layout key every readout runs on the extracted core,
       not on the schematic at every corner as the specification words it.
     - medium
     - Accepted as the stronger check. The schematic readout at every
       corner is the make target ``readout-schematic``.
     - The make target ``readout-schematic``, whose results are recorded
       in ``README.md``, section 2.
   * - 18
     - The ramp bench's 10 ns step made the supply current ring and
       lengthened the ramp and WAKE times by up to 8 %.
     - low
     - A 1 ns maximum step. The ramp bench stops 20 ns after PWR falls,
       which is all that its energy row needs.
     - Rows hg_pullup, wake_release and wake_second_ramp (discharge bench,
       every corner), turnon_kick (readout bench, every corner) and
       ramp_bias_energy (ramp bench, tt).
   * - 19
     - The crossings were never run, and the identity benches powered the
       core with stand-ins for the decoder and the precharge devices.
     - medium
     - ``make crossings`` runs each block's shortest bench at the
       crossings once. The identity benches instantiate the whole macro
       with CLK and REN low.
     - ``doc/crossings.rst`` (ramp, cell_ramp and discharge on the present
       design at every crossing); rows ones_fraction, supply_distance,
       temperature_distance, between_class and discharge.
   * - 20
     - The energy row left out the clock during the ramp.
     - medium
     - The readout bench measures the idle clock's energy per cycle in a
       short run of the same circuit and adds it for every cycle of the
       energy window outside its own 22 clocked cycles. It prints the part
       it added as energy_clock_pj.
     - Rows energy and system_energy (the sequencer's RTL with the macro,
       its clock running from reset).
   * - 21
     - A 5 ns step flipped the six or seven cells that resolve last, and a
       design-failure note said that cells were left unsettled.
     - low
     - The array and ramp benches keep a 1 ns maximum step, and the note
       is corrected.
     - ``doc/failures.rst``.
   * - 22
     - The per-run CPU budgets could not hold with the clock through the
       ramp and a ring of full dummy cells.
     - high
     - Budgets set from measured costs (45 s and 70 s per extracted core
       power-up, 450 s and 550 s per readout, 240 CPU-minutes in all).
       Dummies carry only the keeper pair.
     - CPU table of ``README.md``: both per-run budgets are met, the
       power-up timed alone at commit dedc9ce.
   * - 23
     - Six runs at once of the whole-macro benches could need 29 GB on a
       24 GB machine.
     - high
     - Every bench's peak memory is recorded, and ``make test`` sets its
       job count from the largest peak and the free memory.
     - Memory column of the CPU table; ``JOBS`` in the Makefile.
   * - 24
     - With the core extracted, a fault in the cell's schematic no longer
       changes what the benches simulate.
     - high
     - The circuit fault moved to the DIS driver of hakpuf_ramp
       (``tests/faults/dis_pullup_source.patch``). It is aimed at row
       dis_hold of the short dis_driver bench, DIS held above 90 % of VDD
       through the least off time at every corner, instead of rerunning the
       discharge deck ten times.
     - The faults check of ``signoff/hakpuf.toml``.
   * - 25
     - The tied ramp matched the free bit in only 95.3 to 96.5 % of cells
       and missed the release residue.
     - medium
     - The residue from a free ramp is added to each tied offset, and the
       match is graded at every corner. The agreement bench compares the
       cells that the array flips with those the model flips.
     - Rows cell_sign_match at every corner, agreement_sign_match and
       agreement_flips_missed at tt. Since the drawn cell was balanced the
       array flips 10 and 7 cells, and the row is missed (finding 31).
   * - 26
     - d_cosim's default delays would launch A and REN 2.5 ns after the
       edge and hide both hold hazards of the read path.
     - medium
     - The readout bench keeps A and REN at 0.5 ns after the edge. The
       system bench bridges with 1 ps and delays the sequencer's outputs by
       the flow's clock-to-output at the slow corner (4.154 ns).
     - Rows function and function_typical at every corner, and rows
       system_function, system_count and system_health at tt.
   * - 27
     - The clamps' reset noise, about 2 mV rms on Q - QB, was missing from
       the noise input, and alone flipped about 2 % of cells.
     - high
     - The cell_ratio bench measures the node capacitance with a known
       charge and adds sqrt(kT/C) of both nodes to the regeneration noise
       in the offset-to-noise ratio. A seeded transient estimates the cells
       that it flips (``make reset-noise``).
     - Row cell_offset_to_noise; ``doc/reset_noise.rst``. The model
       carries both noise parts (rows within_class_model and
       noise_distance_stretch).
   * - 28
     - A whole sign-off took 242 to 276 CPU-minutes, about 125 to 140
       minutes with two runs at once on a 2-core machine, against the
       120-minute CI limit. The readout simulated about 1 us between WAKE
       and a fixed first read and 1 us of off time before a second
       power-up, all at the 1 ns step.
     - high
     - Reads start at WAKE plus 10 cycles through a schedule computed
       from WAKE, and the readout ends 50 ns after PWR falls except at tt.
       The turn-off and second power-up moved to the discharge deck. The
       identity benches end once every cell has resolved. The costly
       short benches were measured and cut.
     - The CPU ledger of ``README.md``, section 5, from one clean-clone
       run: 163.6 CPU-minutes at commit b5183b9, against 211.5 at commit
       2feb8c3 and 242 at commit 542e424; 254.6 at commit 2242185 on a
       slower machine (row cpu_budget, pending). Project row resolved_changes
       (readout bench, every corner) holds the early end of the identity
       benches.
   * - 29
     - The noise-only distance is 2.8 to 3.5 % at every corner against the
       2 % stretch row, and the keeper sweep cannot find a better ratio.
     - high
     - Open, release 0.5: matched node capacitors on Q and QB, sized for a
       noise-only distance of at most 1.5 % with the drawn wiring counted.
     - Row noise_distance_stretch, printed at every corner and listed in
       ``signoff/pending`` (noise_stretch).
   * - 30
     - The model's noise cell holds the schematic's 1.9 fF storage nodes,
       while the drawn cell's hold 3.3 to 3.6 fF.
     - medium
     - Open, release 0.5: the noise taken with the drawn cell's node
       capacitance, printed by the model bench.
     - Listed in ``signoff/pending`` (noise_stretch).
   * - 31
     - agreement_flips_missed was 6 and 5 against 4, because the model's
       offsets were taken at one deciding rail.
     - medium
     - The model and agreement benches weight each cell's tied offset over
       its regeneration, as the core_skew bench does.
     - Row agreement_flips_missed (agreement bench, tt, seeds 1 and 2),
       5 and 4 against at most 4 after the weighting. With three recorded
       attempts (``doc/failures.rst``) the row is out of reach and stands
       in ``signoff/pending``.
   * - 32
     - ``make readout-schematic`` last ran before the HG follower and NEUT,
       and exited 1 because the energy row had no figure away from tt.
       The ramp and discharge crossings predate the drawn cell's balance.
     - medium
     - The target judges energy at tt and the bits at every corner, on two
       benches of one renamed deck (``signoff/schematic/readout.toml``).
       The crossings are open for release 0.5, on its final design.
     - The recorded run in ``README.md``, section 2.
   * - 33
     - The keeper-width fault said that XMP1 is drawn wider, while it
       changes only the schematic.
     - low
     - The patch's comment says schematic.
     - Reading ``tests/faults/keeper_width.patch``.
   * - 34
     - The main job took 7 to 9 minutes, two readout runs of 4.7 us each.
     - low
     - The shorter readout schedule of finding 28.
     - The timed ``make`` in ``README.md``, section 3: 4 min 28 s at
       commit b5183b9 and 4 min 47 s at b88f530, over the aim; three
       recorded attempts and the measured breakdown of a run in
       ``doc/failures.rst`` ("Main job over four minutes") leave it out of
       reach, listed in ``signoff/pending`` (main_job_time) with its best
       figure.
   * - 35
     - A mask from repeated power-ups at 25 C misses the bits that
       temperature moves, because their drift exceeds the noise.
     - medium
     - Open. Release 0.5 puts the node capacitors' far plates on the lines
       SQ and SQB, and release 0.7 adds the margin driver and the enroll
       mode.
     - The enroll rows of release 0.7.
   * - 36
     - A margin read towards 1 would raise the health flag on a healthy
       die, and a health count on the plain read alone would miss a dead
       margin driver.
     - high
     - Open, release 0.7: health on the plain read, and a margin check
       with its own flag.
     - Sequencer bench cases of release 0.7.
   * - 37
     - The row wake_second_ramp kept the readout's second power-up at every
       corner, as large as the margin to the CPU budget.
     - high
     - The turn-off and second power-up run in the discharge deck, from a
       powered checkerboard through the least off time of 25 cycles.
       Each release keeps a per-bench ledger.
     - Rows discharge, turn_off_overshoot, hg_pullup, hg_undershoot,
       wake_release and wake_second_ramp on the discharge bench at every
       corner; the ledger of ``README.md``.
   * - 38
     - With the storage nodes on the capacitors' top plates, a metal 5
       strap or an integrator's route over the macro would add skew and
       kick that no extraction of a leaf block sees.
     - high
     - Open. Release 0.5 puts Q and QB on the bottom plates under SQ and
       SQB, and release 0.8 obstructs every metal over the core in the
       LEF and extracts the top's routes.
     - core_skew with a metal 5 strap (release 0.5); the LEF test
       (release 0.8).
   * - 39
     - SQ and SQB couple the deciding cells through the margin switches
       and push the undecided cells towards the majority.
     - high
     - Open, release 0.7: each line's impedance to VSS about 40 ohm or
       less while the cells decide, and the model bench's lines loaded by
       the other 192 capacitors.
     - The largest SQ - SQB printed by the powerup and readout benches
       (release 0.7).
   * - 40
     - The regeneration weighting takes Cd = 2 fF as a constant, which the
       node capacitors would make several-fold wrong.
     - medium
     - Each weighting bench measures its own node capacitance and prints
       its weighted rail beside the rail where its free cells reach 50 mV
       of abs(Q - QB).
     - The model, agreement and core_skew benches print node_cap_ff,
       weighted_rail_v and deciding_rail_v. The weighted rail lies 44 to
       55 mV below the 50 mV rail at tt, ss and ff, against the 20 mV that
       the review expected, so no row holds it and it stands in
       ``signoff/pending``.
   * - 41
     - Idle, the macro draws 15.8 uA at ff, 1.98 V and 85 C (142 nA at
       tt), mostly read and dummy stacks standing off precharged
       bitlines, too much for an always-on domain.
     - medium
     - Open, release 0.5: bitlines resting at VSS while REN is low, and a
       standby budget that counts the decoder and ramp driver.
     - A standby bench of release 0.5; none yet.
   * - 42
     - A word's read energy follows its ones count (135 to 183 fJ for each
       1), so supply traces give each word's Hamming weight.
     - medium
     - Open, a release after the node capacitors: a complementary read
       onto a second bitline RBLB with a differential sense.
     - A readout figure of word-energy spread against ones count, of that
       release; none yet.
   * - 43
     - Supply noise becomes cell offset: 20 mV rms on VDD moved 2.3 to
       5.9 % of bits, about a fifth of the noise as input offset.
     - high
     - Open: a seeded supply-noise bench that finds the dominant path,
       then its mend against at most 1 % of bits for 10 mV rms at tt.
     - The supply-noise runs of that bench; none yet.
   * - R1
     - After a read WAKE floated high, so a request 1 us later would read
       during the new ramp.
     - high
     - An NMOS gated by DIS clears the replica drain whenever the array is
       off.
     - Discharge bench, a second power-up after the least off time of 25
       cycles: rows wake_release and wake_second_ramp at every corner.
   * - R2
     - The read-stack node kept the last read's charge through discharge
       and kicked Q by several mV at the next power-up.
     - high
     - DIS-gated clamps on the read node and on a matching dummy node. The
       kick measured 5.0 mV at tt and 7.8 mV at ff without them, under
       1e-6 mV with them.
     - Project row remanence_kick (remanence bench) at every corner.
   * - R3
     - The sequencer could raise PWR again 20 to 40 ns after a fall,
       before discharge is complete.
     - high
     - The sequencer holds PWR low for at least 25 cycles (500 ns) after
       every fall and after reset.
     - Row sequencer_bench (back-to-back requests, a reset during a read,
       the off time after every fall). The planted off-by-one of the off
       time (``tests/faults/off_time_short.patch``) fails it.
   * - R4
     - The agreement bench's sign count bypasses the model's offset and
       drift, so a model with zero drift would pass.
     - high
     - The agreement bench takes the seed's 256 offsets in volts through
       the model's own extraction (tie current over conductance plus the
       release residue) and predicts the distance with noise set to zero.
     - Row model_agreement.
   * - R5
     - No run reads out the extracted array, so bitline coupling in the
       layout would go unseen.
     - medium
     - The core carries its layout key in ``signoff/hakpuf.toml``, so
       every readout run simulates the capacitance extraction of the drawn
       core.
     - Rows function and function_typical (readout bench, zero bit errors)
       at every corner on the extracted core.
   * - R6
     - Fast NMOS cells decided as DIS clamps let go; on drawn loads the
       model gave 8.6 % or none.
     - high
     - Clamps on CLR, let go as PWR rises while MND holds VPUF; model on
       extracted wiring.
     - within_class_model, within_model_array, clamp_release rows.

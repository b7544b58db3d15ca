.. ---------------------------------------------------------------------------
.. design_review.rst    review findings, fixes and covering runs
.. ---------------------------------------------------------------------------

Design review
=============

The architecture was reviewed against the specification before design work,
and a second reading of the plan added five cases (R1 to R5). Findings 14 to 21
come from a review of the first cut, by reading its netlists and running its
short benches, and findings 22 to 27 from a reading of the changed plan. The table
gives each failing case in short, its severity, the fix or the reason for
none, and the test or run that covers it. A case that is covered only in
part stands in ``signoff/pending``.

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
       95 %) at every corner; row wake_second_ramp (readout bench, second
       power-up 1 us after the first).
   * - 3
     - Kind models runs no DRC, LVS or extraction, so a broken drawn core
       would pass.
     - high
     - The drawn core gets its own analog configuration,
       ``signoff/hakpuf_core.toml``, with DRC, LVS and capacitance
       extraction.
     - ``signoff run signoff/hakpuf_core.toml``: Magic and KLayout DRC,
       netgen LVS and the core_discharge row. The planted missing via
       (``tests/faults/dis_via.patch``) is caught by LVS.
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
       against 250 s; both misses are listed in ``signoff/pending``.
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
     - Project row turn_off_overshoot (readout.peak_off_mv, at most 50 mV)
       at every corner; discharge bench prints the same figure.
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
     - KLU on every bench without .noise, identity benches ending at WAKE
       plus 10 cycles, the readout ending 50 ns after PWR falls except at
       tt, and CPU budgets per run and for the whole sign-off.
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
     - A 1 ns maximum step, and the bench stops 20 ns after the second
       WAKE.
     - Rows hg_pullup, turnon_kick, wake_release and wake_second_ramp
       (readout bench, every corner) and ramp_bias_energy (ramp bench,
       tt).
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
     - CPU table of ``README.md``; misses stand in ``signoff/pending``.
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
       (``tests/faults/dis_pullup_source.patch``), still aimed at the
       discharge row.
     - The faults check of ``signoff/hakpuf.toml``.
   * - 25
     - The tied ramp matched the free bit in only 95.3 to 96.5 % of cells
       and missed the release residue.
     - medium
     - The residue from a free ramp is added to each tied offset, and the
       match is graded at every corner. The agreement bench compares the
       cells that the array flips with those the model flips.
     - Rows cell_sign_match at every corner, agreement_sign_match and
       agreement_flips_missed at tt. The array flips only 3 and 4 cells
       at tt, all within the sign-match error, so a model that predicts no
       flip would also meet agreement_flips_missed; this stays listed in
       ``signoff/pending`` (agreement_flips).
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
   * - R1
     - After a read WAKE floated high, so a request 1 us later would read
       during the new ramp.
     - high
     - An NMOS gated by DIS clears the replica drain whenever the array is
       off.
     - Readout bench, two power-ups 1 us apart: rows wake_release and
       wake_second_ramp at every corner.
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

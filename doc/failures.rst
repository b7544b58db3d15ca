.. ---------------------------------------------------------------------------
.. failures.rst    design failures met and their fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry gives the symptom, its cause and the fix. Figures are from
schematic simulations in ngspice 45 at the corner named.

Keeper cell
-----------

Floating nodes before the ramp
   Q settled at 0.45 V with the rail at ground in the first cell bench.
   DIS was tied low, so nothing held the storage nodes. The bench now pulses
   DIS high before the ramp, as the power sequence does.

Remanence through the read stack
   After a read of Q = 0 the node between MR1 and MR2 kept 0.94 V through
   discharge (tt), and emptying it through MR1 at the next power-up kicked Q
   by 5.0 mV at tt and 7.8 mV at ff, against a 1 mV skew budget. Clamps MC3
   and MC4, gated by DIS, now clear the read node and its twin on the dummy
   side. The kick fell below 1e-6 mV at every corner (remanence bench).

Skew from bitline leakage
   With the dummy stack's drain on VSS the skew was 0.53 mV at sf and
   0.38 mV at ff. RBL leaked through MR2 into the read node with no
   counterpart on the dummy node. MD2 now copies MR2 with its drain on RBL
   and its gate on VSS, and the skew fell to 7e-6 mV at sf.

Late cells flipped by a coarse time step
   With a 5 ns maximum step the bit pattern changed. No cell was left
   unsettled, but the six or seven cells that resolve last (each among the
   24 latest of 256) took the other state. The DIS release leaves a few mV
   on Q - QB, which the offset then drags for 50 to 90 ns before the cell
   regenerates, and a coarse step integrates that phase wrongly. The array
   and ramp benches keep a 1 ns maximum step.

Read path
---------

Precharge before the word line fell
   The WLEN to PCHB gap was -0.20 ns at tt on the last read edge, because
   REN fell 0.5 ns after the edge and RENB acted on PCHB directly. The
   precharge path now sees REN only through a long-channel delay that
   outlasts the clock delay chain.

Word-line pulse at each rising edge
   The next word line reached VDD for 0.34 ns at tt, 0.72 ns at ss and
   0.10 ns at ff. A, launched 0.5 ns after the edge, reached the decoder
   before WLEN fell. A long-channel address hold delay in the decoder, which
   tracks the phase chain over corners, keeps the pulse under 9 mV.

Sense trip point below target
   The skewed inverter tripped at 0.52 VDD at tt with a 1.26 um pull-up,
   and at 0.56 VDD (0.47 at ss, 0.65 at ff) with a 2.0 um pull-up over an
   L = 1 um pull-down. A pfet_01v8 pull-up is near its threshold at 0.7 VDD,
   so a weaker pull-down gains little with it. Two and four L = 1 um NMOS in
   series gave 0.59 and 0.61 VDD at tt, and a 4 um pull-up over two gave
   0.60 VDD. The pull-up is now a pfet_01v8_lvt (W 2 um, L 0.35 um, the
   shortest LVT length) over two nfet_01v8 of W 0.42 um and L 1 um in
   series. In a DC sweep (SO at half VDD) it trips at 0.71, 0.62, 0.77,
   0.68 and 0.72 VDD at tt, ss, ff, sf and fs. The LVT pull-up over a single
   L = 1 um pull-down reached only 0.66 VDD at tt, and over four in series
   0.75 VDD at tt and 0.83 VDD at ff. The larger sense gates load RBL more,
   so the bitline swing at tt rose from 0.42 to 0.46 ns and the readpath
   energy of 16 reads from 34.3 to 37.3 pJ (readpath bench, schematic). The
   readout energy at tt rose from 115.0 and 110.6 pJ to 118.5 and 114.6 pJ
   (seeds 1 and 2, extracted core).

Light stand-in bitlines
   The 14 stand-in columns of the readpath bench carried only MR1 and MR2 of
   each cell, without the dummy MD2 whose drain is on RBL, so their bitlines
   were lighter than real ones. Each stand-in now holds the cell's read port
   (MR1, MR2, MC3) and its dummy (MD1, MD2, MC4), with MD1 on the complement
   of the pattern. Over tt, ss, ff, sf and fs the readpath energy of 16
   reads rose from 37.3, 28.7, 54.9, 29.7 and 45.1 pJ to 38.6, 30.8, 56.8,
   31.0 and 48.6 pJ, and the bit errors stayed 0. The analysis time rose
   from 39 to 71 s at tt and from 113 to 202 s at ss (two runs at once).

Wire loads counted twice
   The decoder carried 12 fF per word line and the readout 10 fF per
   bitline, while the core already carries both. The block copies were
   removed.

Ramp driver
-----------

Rail overshoot at turn-off
   VPUF reached 2.27 to 2.39 V after PWR fell. HG rose fast while DIS came
   three gates late through a weak detector pull-down, and the header's
   on-resistance against CM and the rail (3 to 6 ns) cannot hold VPUF on a
   nanosecond scale. A release NMOS on the detector node now raises DIS
   straight after PWR falls, and the HG pull-up gate waits for DIS through
   a NAND skewed to trip near 0.7 VDD. DIS therefore leads HG instead of
   following it through the header threshold.

Slow DIS rise
   With DIS driven through a series PMOS stack, the overshoot came back.
   DIS carries about 1.1 pF of clamp gates and wire. A separate DIS inverter
   with an 8 um PMOS now drives it.

HG pull-up against the rail discharge
   MND pulling VPUF down dragged HG down through CM, so HG took over 5 ns
   to rise or VPUF overshot by up to 144 mV. CM was cut from 0.75 to 0.5 pF
   (IR from 1.1 to 0.75 uA, mirror 3 to 1) and the pull-up set to 8 um,
   giving 4.6 to 4.8 ns at ss and 6 to 14 mV of overshoot on the core.

Rail kicked below ground at turn-on
   VPUF fell to -64 mV at tt, -59 mV at ff and -103 mV at fs when the ramp
   started. The HON detector tripped above the Miller plateau, so MND let
   go while HG was still falling through CM. The detector now trips near
   12 uA of header current, below the plateau, and DIS falls over about
   50 ns so that MND hands over gradually. The kick is now 9 to 28 mV.

Macro
-----

Readout run over its CPU budget
   With CLK running from the start, one readout run at tt used over
   17 minutes of CPU against the 250 s budget. Each clock edge cuts the
   time step of the whole 4,000-device circuit. The readout bench now starts
   CLK 12 cycles before the first read. The idle clock's energy per cycle
   is measured in a short run of the same circuit and added for the cycles
   that the main run leaves out, so the energy figure still counts the clock
   from PWR rising.

Idle clock energy of either sign
   The first measurement of the idle clock's energy per cycle took the
   leakage over 2 to 10 ns of a short run and scaled it to the clock
   window. The run was still settling from its operating point, and the
   added clock energy came out at -101 and +18 pJ for seeds 1 and 2 at tt.
   Two short runs with CLK held low and with CLK running now share the same
   start, and their difference gives 0.19 pJ per cycle for both seeds.

Cell probes lost on the extracted core
   The first powerup run on the extracted core failed with every cell
   vector missing. Extraction names the storage nets xr0c0_q, and signoff
   renames a probe such as v(xcore.xr0c0.q) only where the core is
   instantiated at the top of the deck, not inside the macro as
   xmacro.xcore. The identity and readout decks now probe the extracted
   names, and ``make readout-schematic`` runs a copy renamed for the
   schematic.

Core layout
-----------

Extracted array biased towards ones
   The extracted array powered up 54 to 62 % ones at tt with seeds 1 and 2
   (powerup bench, three supplies), against 46 to 50 % on the schematic.
   The Q crossing of the keeper pair runs beside the PMOS and the QB
   crossing beside the NMOS, so Q coupled 42 aF more to VPUF and QB 16 aF
   more to DIS. A tied ramp of the extracted core without mismatch gave
   6.3 mV of offset at a 0.6 V rail and 3.2 mV of release residue in every
   cell, both towards 1. Moving the upper DIS line off the QB crossing
   changed the coupling by under 2 aF. A QB pad under the VPUF line, long
   enough to balance VPUF, also reached the clamp column and added as much
   coupling to DIS, which raised the residue to 5.8 mV. The layout now has a
   short QB pad under a locally widened VPUF line and a Q pad on its clamp
   strap under the upper DIS line. The core_skew bench of
   ``signoff/hakpuf_core.toml`` (tied ramp of the extracted core without
   mismatch, offset plus residue over rails of 0.25 to 0.4 VDD) gives
   1.06 mV at tt, 0.30 mV at ss and 1.99 mV at ff. Three other sizings of
   the pads gave 1.20, 1.49 and 2.46 mV, 1.19, 0.32 and 1.96 mV (with the
   DIS line raised, which the turn-off overshoot below ruled out), and
   0.34, 1.65 and 4.21 mV. The 1 mV skew budget is not met on the drawn
   cell at tt and ff and stands in ``signoff/pending``. Q still carries
   about 60 aF less static load than QB, which the corners weigh
   differently, so a further step would add that load to Q. Mended later,
   see Systematic skew of the drawn cell below.

Ramp driver on the drawn core
-----------------------------

Slow HG pull-up at ss
   The extracted DIS net carries 690 fF of wiring, against the 100 fF that
   the schematic estimated, so DIS rises later after PWR falls and the HG
   pull-up, which waits for DIS, follows it. PWR falling to HG at 90 % took
   5.7 to 6.0 ns at ss, 5.4 to 5.6 ns at sf_cold and 5.1 to 5.4 ns at
   ss_rc_low against 5 ns (``doc/crossings.rst``). Doubling the widths of
   the PUG pull-down pair XMGN1 and XMGN2 lowered the trip on DIS and gave
   5.3 to 5.6 ns at ss (ramp bench, seeds 1 and 2), still over the limit,
   so the change was not kept. A stronger DIS pull-up is barred by the
   turn-off overshoot below. Mended later, see the HG pull-up entry below.

Turn-off overshoot from DIS coupling
   The extracted core couples VPUF to DIS by 70 to 90 fF, mostly between
   the VPUF and upper DIS lines of each cell. DIS rises in about a
   nanosecond after PWR falls and lifts VPUF above VDD before MND and the
   header can take the charge back: 50 to 53 mV at tt, 55 to 65 mV at fs
   (discharge bench, seeds 1 and 2), against the 50 mV row. Doubling the DIS
   pull-up XMSP made it worse (53 mV at tt, 69 to 72 mV at fs). Raising the
   upper DIS line towards VPUF for the skew balance had added 16 fF, so the
   line went back to the clamps' gate contacts. Mended later, see the HG
   pull-up entry below.

Tied-ramp offsets at the slow corners
   The cell_ratio bench matched the sign of offset plus residue to the free
   bit in 92 to 98 % of cells at ss and 77 to 97 % at sf, against 95 %. The
   tied offsets alone matched 91 to 98 % and 91 to 95 %, but their spread
   came out at 3 to 71 mV between seeds of one corner, so the conductance
   taken from a 1 mV step across the tie is not a stable divisor there.
   Tightening the current tolerance to 1e-15 A changed none of this and was
   not kept. Later the ff run of seed 1 found no positive conductance in any
   of its 64 cells and exited, which left cell_held_imbalance unmeasured.

   Cause: the 1 mV step changes the tie current by only 9 to 24 pA (mean
   tie conductance 8.6 to 24 nS over the corners). With trapezoidal integration
   the difference of the two tied runs swung between about -750 and +550 nS
   at rails 5 mV apart, in the same way for all 64 cells (ff, seed 1, the
   deck of the failed run re-run by hand), so the divisor was ringing of the
   node currents, not the cells.

   Fix: ``.option method=gear`` in ``benches/cell_ramp.sp``. The same deck
   then gave 17 to 27 nS in every cell at every rail from 20 mV below to
   10 mV above the deciding rail, and 98.4 % sign match. The deck also gained
   the drawn core's 72 fF between DIS and VPUF, which NEUT in hakpuf_ramp
   cancels and which the bench had lacked. ``signoff sim`` of cell_ratio,
   seeds 1 and 2: sign match 96.9 to 100 % at tt, 100 % at ss, 98.4 % at ff,
   98.4 to 100 % at fs, and 100 and 93.75 % at sf; offset_to_noise 13.8 to
   15.9 at tt (18.5 to 23.0 before, on the ringing divisor). A run costs
   about 10 % more CPU.

   Still missed: sf seed 2, where four cells decide against their offset
   plus residue, two of them late (VPUF at 0.76 and 0.87 V as their
   |Q - QB| reaches 50 mV, against the mean 0.57 V). Taken from the saved
   tables of the ten runs above, offsets at each cell's own deciding rail
   (|Q - QB| at 20, 50, 100 or 200 mV) gave 95.3 to 100 % at sf seed 2 but
   85.9 % at sf seed 1 at the 50 mV level; offsets averaged over rails up to
   0.1 V below or above the deciding rail gave 92.2 to 95.3 % there. Neither
   was kept.

   The rows on the sign match then moved to the model bench, whose deck
   lumps rows 4 to 15 of the array (cell_sign_match, every corner), and
   the cell_ratio deck kept its failing case as row cell_sign_match_array
   at sf. After the HG follower was added to hakpuf_ramp (HG below ground
   at turn-off, below), which also loads HG at turn-on, the same deck gave
   96.9 and 100 % at sf, and the model deck 95.3 to 100 % at every corner
   (CI run of commit 05d5689). The row is met and no longer listed.

Systematic skew of the drawn cell
   The core_skew bench uses the same 1 mV tie step as the cell bench. In the
   CI run of commit 9c41d2e, still with trapezoidal integration, it gave
   0.67 mV at tt, 70.6 mV at ss and 5.0 mV at ff, against 1.06, 0.30 and
   1.99 mV in earlier runs of nearly the same layout, so the figure was the
   ringing and not the cell. With ``method=gear`` (``signoff sim`` of
   core_skew at tt, ss and ff) the offset is smooth in the rail: -1.4 to
   -1.5 mV at tt and -1.2 to -1.7 mV at ff over the deciding rails, with
   release residues of -0.44 and +0.53 mV. The bench's figure, the largest
   value over 0.25 to 0.4 of VDD, came out at 2.9, 84 and 24 mV. At ss the
   window reaches down to rails where the tie conductance is under 0.1 nS
   and the ratio means nothing, and cells with mismatch decide near 0.48 of
   VDD there, above the window.

   The bench now weights the offset over the regeneration instead of taking
   its largest value over a fixed window. With Q - QB = v and a rate a =
   g / Cd where the tie conductance g is positive, v grows as dv/dt = a (v +
   x), so the cell ends with the sign of the residue plus the integral of
   a x exp(-integral of a). Each rail then counts by a exp(-integral of a),
   and rails where the latch does not regenerate count for nothing. With
   Cd = 2 fF the weighted rail is 0.58, 0.77 and 0.46 V at tt, ss and ff,
   where the 64 cells of the model bench decide at the same corners (0.59 to
   0.62 V at 25 C, 0.78 to 0.81 V at -40 C and 0.45 to 0.46 V at 85 C).
   ``signoff sim`` of core_skew gave offsets of -1.30, -1.47 and -1.35 mV
   and residues of -0.44, -0.65 and +0.55 mV, so 1.73 mV at tt, 2.12 mV at
   ss and 0.79 mV at ff against 1 mV. The row stands in
   ``signoff/pending``.

   A rerun of the same layout (``signoff sim`` of core_skew at tt, ss and ff)
   gave offsets of -1.28, -1.45 and -1.35 mV, residues of -0.43, -0.64 and
   +0.76 mV, and so 1.71, 2.09 and 0.59 mV. The extracted inner cell xr5c5
   carries 1614 aF of wiring on Q and 1672 aF on QB. Its couplings to VPUF
   (171 and 168 aF) and to DIS (200 aF each) are balanced, but QB carries 52
   aF more static load (supplies, word lines and bitlines), mostly to VSS (630
   against 534 aF), which Q offsets only in part towards VDD (212 against 185
   aF). The offset has nearly the same size at every corner, as a load that
   the common-mode rise of the tied nodes draws would give. The residue
   follows the total load, because DIS pulls both nodes 40 to 60 mV below VSS
   as the clamps release and the lighter node moves further.

   First step, with the same sign: the Q drain strap runs on from the PMOS
   up to the middle of the VDD line, which adds 57 aF of static load and 7
   aF to VPUF on Q. ``signoff sim`` of core_skew gave offsets of -0.29,
   -0.69 and +0.11 mV and residues of +0.35, +0.35 and +0.06 mV, so 0.06 mV
   at tt, 0.35 mV at ss and 0.17 mV at ff. Q was now 19 aF heavier than QB
   in all, 9 aF of it to VPUF.

   Fix: the QB pad under VPUF and its widened line are 0.6 um tall instead
   of 0.5 um, which adds 11 aF to VPUF on QB. Q has 1693 aF (VPUF 178 aF,
   DIS 201 aF, static 919 aF) and QB 1692 aF (179, 201 and 916 aF). The
   DIS-to-VPUF coupling of the core rises from 72.05 to 72.83 fF, and VPUF
   from 320 to 328 fF in all. ``signoff sim`` of core_skew, with the
   bench's first sign (below), gave offsets of +0.09, +0.15 and +0.02 mV
   and residues of -0.07, -0.07 and -0.05 mV, so 0.02 mV at tt, 0.08 mV at
   ss and 0.03 mV at ff, with weighted rails of 0.58, 0.77 and 0.46 V. The
   row is met and no longer listed in ``signoff/pending``.

   Other shapes were extracted and not simulated. A Q pad under a locally
   widened VDD line, drawn like the QB pad under VPUF, added 140 aF to VDD but
   also 19 aF to DIS, from the DIS line of the row above. Running the strap on
   to the top edge of the VDD line added 76 aF to VDD, more than QB's excess.
   Pads between the upper DIS line and VPUF coupled mostly to those two lines
   (up to 27 aF to DIS and 20 aF to VPUF) and little to VDD. Widening the QB
   pad towards the clamp column added 11 aF to DIS.

   The free cell xr3c5 of these runs (their decks re-run with its Q - QB
   printed at 1.2 us) settled with Q high at tt, ss and ff on the old layout,
   with Q high at tt and ss and low at ff after the first step, and with Q low
   at tt and ss after the fix. The bench's offset plus residue had the
   opposite sign in seven of these eight cases, because the bench took the
   offset as minus the tie current over the tie conductance, whereas
   ``hakpuf/cell.py`` takes plus and checks that sign against the free bits of
   the cell benches. With that sign all eight cases are predicted. The bench
   now takes the same sign, and ``signoff sim`` of core_skew on the fix gives
   offsets of -0.09, -0.15 and -0.02 mV, residues of -0.07, -0.07 and
   -0.05 mV, and so 0.16 mV at tt, 0.23 mV at ss and 0.06 mV at ff. At ff the
   free cell already regenerates as DIS falls (0.75 mV at 5 % of VDD and
   2.5 mV at 2 % on the old layout), so there the residue holds part of the
   offset.

HG pull-up and turn-off overshoot on the extracted core
-------------------------------------------------------

Symptom: PWR falling to HG at 90 % took 5.8 to 6.0 ns at ss (limit 5), and
VPUF rose 50 to 60 mV above VDD at turn-off at fs (limit 50).

Cause: a short turn-off deck (power-on state, PWR falls at 15 ns) showed the
overshoot peak before DIS reaches half the supply, so it is the 72 fF of
extracted DIS wiring coupling into VPUF, which the header (W 8, L 0.5) cannot
absorb within the DIS edge. HG was slow because VPUF falls under MND while HG
rises and CM draws the pull-up's current; the PUG gate edge was not the cause.

Fix (third attempt, after wider PUG pull-downs and a stronger DIS pull-up):
NEUT, an inverter of HONB, drives a 72 fF MIM capacitor onto VPUF and draws
back the charge that DIS couples in; the pull-up XMPU is W 16 behind two
inverters. Short deck (signoff sim, two seeds): HG 3.5 to 3.8 ns at ss, peak
under 13 mV at fs. Ramp bench on the extracted core, every corner: hg_pullup
1.6 to 3.8 ns. Readout at fs and ss: turn_off_overshoot at most 15.6 mV. The
other corners of the readout and the whole CI were not run on this change.

Ramp bench cost
---------------

The ramp bench simulated its first power-up twice, once to find WAKE and once
in the whole schedule. The schedule after WAKE is now digital (XSPICE bridges
and delays, whose edges are breakpoints), in one run: 279 s of CPU a run at
tt against 411 s, loaded machine. A behavioural timer without breakpoints
was tried first and moved hg_rise_ns by up to 0.7 ns between seeds, so it was
dropped. At tt the figures of seed 2 agree within 0.1 %; seed 1's ramp and
WAKE times are 1.8 % shorter (0.947 against 0.964 us), a time-step effect at
the 1 ns maximum step.

HG below ground at turn-off
---------------------------

Symptom: the power sequence plot of the readout at tt (seed 1, extracted
core) shows HG at -0.77 V for about 0.4 ns as PWR falls.

Cause: DIS rises straight after PWR falls, and MND pulls VPUF from 1.80 to
0.94 V within 0.4 ns while the HG pull-up still waits for DIS. CM (0.5 pF
from HG to VPUF) carries that fall onto HG until the pull-up takes over.
The header's gate then sees 2.57 V against its source, and the HG
pull-down's drain junction is forward biased.

Fix: a follower pair, XMFA gated by PWRB and XMFB gated by DIS, both NMOS
W 8 um, lifts HG from VDD on the same edge of DIS that turns MND on. A
pull-up NAND with a lower trip (its NMOS at W 0.84 and 1.68 um) left 478
and 183 mV at fs. With the follower the ramp bench (``signoff sim``, seed 1
at every corner and seed 2 at ss and sf) gave HG at most 66, 15 to 18, 97,
65 and 56 mV below VSS at tt, ss, ff, sf and fs, against 483 mV at tt and
644 to 726 mV at fs without it, with hg_rise_ns 1.6 to
3.7 ns and peak_off_mv at most 10.8 mV. The project row hg_undershoot holds
it under 200 mV at every corner.

Sign-off over its CPU budget
----------------------------

Symptom: the CI run of commit 9c41d2e took 328 CPU-minutes against 240,
and the ten cell_ratio runs (about 650 s each) were a third of it.

Cause: the cell_ratio deck holds 64 tied cells beside 192 free ones and runs
each of its three ramps to 2 us, although the cells decide within about
1 us.

Fix (in part): the cell rows moved to the model bench, whose deck lumps
rows 4 to 15 of the array into one clamp device on DIS and 400 fF on VPUF
and stops each ramp once every cell has decided (about 45 s a run). Its
offsets agree with those of cell_ratio within 0.05 mV. The cell_ratio deck
runs only at sf, where it had missed. With the model, agreement, system,
sequencer and flow benches added, the CI run of commit 05d5689 took 288
CPU-minutes, still over the budget and listed in ``signoff/pending``.

The cell_ramp deck, which cell_ratio runs, then got shorter ramps. Its free
power-up stops once WAKE is past 90 % of the supply (1.59 to 1.69 us at sf,
1.24 to 1.32 us at tt), because settle_lead_ns needs the WAKE edge and the
settled bits need nothing later. The free table is written on the
simulator's own time points. The tied ramps end 11 ns after the last cell's
|Q - QB| reaches 50 mV in the free run (0.68 to 0.69 us at sf, 0.65 to
0.67 us at tt), where their VPUF is past the rail of that decision, and
keep the 1 ns grid of linearize. Each run now saves only the vectors it
writes, because ``reset`` had dropped the save list and the tied ramps had
saved every node. The maximum step, gear integration, cells and seeds are
unchanged.

The next table gives the CPU of ``/usr/bin/time -v signoff sim
signoff/hakpuf.toml cell_ratio --corner ... --samples 2 -j 2`` (user plus
system, both seeds together, noise deck included) on the shared machine.

======  ================  ==============
Corner  Before            After
======  ================  ==============
sf      261 and 262 s     197 s
tt      305 and 271 s     187 s
======  ================  ==============

The tied tables are identical to the earlier ones row for row up to their
last one or two rows, well past the rail. The free table linearized onto
the 1 ns grid gives exactly the earlier figures apart from settle_lead_ns,
whose WAKE edge falls in the last nanosecond of the stopped run. The
simulation itself is therefore unchanged, and the figures move only because
the free run is read on its own time points. Over both seeds at sf and tt,
sign_match_pct, tied_sign_match_pct, ones_pct and unresolved_cells are
equal. offset_sigma_mv and offset_mean_mv agree within 0.0001 mV,
residue_sigma_mv within 0.0003 mV, deciding_rail_v within 2 uV,
decision_window_ns within 0.02 ns, settle_lead_ns within 0.23 ns, the noise
figures within 0.00001 mV and offset_to_noise within 0.0001. Repeated runs
of the earlier deck gave identical figures.

A first version also stopped the tied ramps (``stop when v(vpuf) > $top``)
and wrote them without linearize, as the model deck does. It cost 233 s at
sf and moved the tie conductance of one cell (sf seed 2, cell 31) from 8.30
to 7.65 nS, which shifted offset_mean_mv by 0.04 mV, so it was not kept.

A readout run at tt (seed 1, the deck with its energy tail,
two runs at once) was timed in segments with ``stop`` and ``rusage``. The
ramp to 1.97 us took 87 s, the 12 idle clock cycles before the first read
59 s, the 16 reads 152 s, the turn-off 25 s and the 440 ns energy tail
134 s. The idle segments were dear only because CLK kept running, and the
word address kept toggling after the last read: every clock edge drops the
step to about 20 ps and takes about 25 time points to recover. The ramp
bench, 279 s a run at every corner and both seeds, simulated the same
power-up and turn-off again in order to add a second power-up.

The readout bench now runs CLK for 22 cycles only (3 before the first read,
2 after the last), holds the address at word 0 after the last read, and adds
the idle clock's energy for every cycle outside that span from the short
runs. It keeps the whole macro powered down for 1 us after PWR falls and
then ramps it again to the second WAKE, so it also prints the turn-off and
second-ramp figures of the ramp bench (hg_rise_ns, hg_below_mv,
turnon_kick_mv, wake_low_ns, wake2_vpuf_pct), whose rows read it at every
corner. The ramp bench runs in CI only for ramp_bias_energy at tt, which
needs the ramp driver on its own supply. ``signoff sim`` of readout at tt,
seeds 1 and 2: 976 s of CPU for both runs against 1,023 s before, every
bit and the ramp, WAKE and rail figures unchanged, and energy 114.0 and
110.0 pJ against 118.5 and 114.6 pJ, the difference being the address
counter that no longer toggles in the tail. HG falls further below VSS at
turn-off in the readout bench than in the ramp bench (128 to 130 mV at tt
and 183 to 185 mV at ff against 66 to 68 and 97 to 106 mV). In the
readout run at tt (seed 1) HG is still at 0.36 V 400 ns after WAKE, where
the ramp bench drops PWR, and at 0.5 mV when the readout drops it 1.4 us
after WAKE, so the swing that CM carries at turn-off starts from lower down.
The row hg_undershoot (200 mV) holds at ff with 15 mV to spare.

The system bench was also to end 510 ns after PWR falls instead of at its
fixed 3 us, by a ``stop`` condition on PWR and a resumed run. Under the
sign-off's ngspice settings (``ngbehavior=hsa``) with the d_cosim instance
in the deck, ngspice stopped with a general protection fault within seconds
of the start, with either a two-clause or a plain ``stop when time``
condition, and ran without it. The bench keeps its fixed run.

The largest part left was the clock itself. With REN low the phases stay
still, but the input buffers and the eight long-channel stages of the delay
chain toggled on every edge, 0.19 pJ a cycle at tt, and each edge cut the
time step of the whole array. The first clock inverter is now a NOR of CLK
and RENB, so with REN low the chain rests with CLKI high, PCHB low
(precharge on) and WLEN low. REN changes only while CLK is high, when the
NOR's output is low whatever REN does, so no clock pulse is cut short at the
first or the last read. An AND of CLK and REN, which would leave the chain
resting low, turns the last edge into a 0.5 ns pulse that either dies in the
long-channel chain or raises WLEN a second time, so it was not used. The
readpath and keeper rows hold at every corner (phase gap 0.39 ns at fs,
bitline swing 0.67 ns at ss, droop 24.9 mV, 0 errors), and the idle cycle
costs no measurable energy. ``signoff sim`` at tt, seeds 1 and 2: the
system bench took 851 s of CPU for both runs with 0 bit errors and 78.2 and
81.3 pJ, and the powerup bench 404 s for its six power-ups, about 67 s
each against the 45 s budget.

Device bypass (``.option klu bypass=1``) was tried on the readout bench at
tt, seeds 1 and 2. The ramp took as long as before (50 s against 51 s to
1 us), the clocked idle cycles and the reads about a sixth to a third less
(43 s against 59 s, 127 s against 152 s), and one cell of seed 2 powered up
the other way, with the ramp time 0.5 % longer. Bypass is not used.

Flips missed by the model after the cell balance
------------------------------------------------

Symptom: in the CI run of commit 2f66354 the row agreement_flips_missed
gave 6 and 5 (seeds 1 and 2) against at most 4, where it had given 1 to 4.

Cause: after the Q strap and the QB pad were resized for core_skew, the
extracted array flips 10 and 7 cells between -40, 25 and 85 C at tt,
against 3 and 4 before, with temperature distances of 1.2 to 2.7 %. The
model's tied-ramp offsets flip 4 of the 10 and 2 of the 7. The row's limit
came from a sign match of at least 98.4 % at each temperature, and the sign
match at 85 C is now 98.0 and 97.3 % (5 and 7 cells), so that premise no
longer holds. Which of the missed flips are sign misses of the tied ramp
was not examined. The locked row model_agreement holds at 0.78 to
1.17 points.

Fix: none yet. The row stands in ``signoff/pending``.

Readout schedule from WAKE
--------------------------

Symptom: a readout run simulated about 4.7 us, of which about 1 us lay
between WAKE and a fixed first read at 2.21 us and 1 us was an off time
before a second power-up. Nothing was judged in either span, and every
time point costs the whole array.

Fix: the readout deck stops at WAKE, writes the sequencer's schedule into
its sources and resumes. Word 0 is launched on the 10th rising CLK edge
after WAKE (two synchroniser cycles and eight settling cycles), on the grid
of 10 ns + k * 20 ns, with A and REN 0.5 ns after their edges, and PWR falls
on the edge that samples word 15. CLK runs from 3 cycles before the first
read to 2 after the last (22 cycles, now counted from the schedule). The
run ends 50 ns after PWR falls, and at tt 500 ns after it for the energy
window. The turn-off and second power-up rows (turn_off_overshoot,
hg_pullup, hg_undershoot, wake_release, wake_second_ramp) moved to the
turn-off deck. The row wake_lead now measures WAKE ahead of the CLK edge
that samples word 0 (at least 200 ns), since the first read no longer has
a fixed time.

The deck also prints the moment every cell has resolved, the first time
point at which every cell's Q - QB exceeds half the supply in magnitude.
The row resolved_changes counts the cells whose Q - QB reaches zero or the
other sign between that moment and the last read, or whose bit differs at
the last read. The moment is printed beside it as resolved_ns (from PWR
rising), with the smallest magnitude of Q - QB at it as resolved_split_mv.

The first version started every scheduled source with a waveform whose
next corner lay beyond the run (for example ``pwl(0 0 1 0)``). An ngspice
source computes its next breakpoint only once the time passes the one it
has pending, so the edges written at WAKE were not breakpoints. REN crossed
half the supply 0.35 ns early at tt (seed 1), and 5 bits read wrong. Each
scheduled source now starts as DC 0, PWR falls through a second source in
series with its rising one, and the idle clock of the short runs has a
source of its own. REN and PWR then cross at the scheduled times to the
0.01 ns that the log shows, and the deck writes no dump unless both are within 0.2 ns.

The figures before and after are from ``/usr/bin/time -v signoff sim
signoff/hakpuf.toml readout --corner tt --samples 2 -j 2`` (extracted core),
before at commit 542e424, with the other workers' simulations beside both
runs. The following table gives seeds 1 and 2.

=====================  ===================  ===================
Figure                 Before               After
=====================  ===================  ===================
bit_errors             0, 0                 0, 0
dout_margin_mv         900.0, 900.0         900.0, 900.0
ones_pct               55.08, 48.44         55.08, 48.44
energy_pj              87.912, 84.659       81.439, 78.879
energy_run_pj          87.918, 84.666       81.443, 78.884
energy_clock_pj        -0.0065, -0.0066     -0.0045, -0.0047
clock_cycle_pj         -5.3e-5, -5.3e-5     -5.3e-5, -5.3e-5
ramp_us                0.93928, 0.96996     0.93928, 0.96996
wake_us                1.13759, 1.19050     1.13759, 1.19050
wake_lead_ns           961.9, 909.0         202.0, 209.1
ramp_dip_mv            0.426, 0             0.426, 0
turnon_kick_mv         10.194, 10.529       10.194, 10.529
vpuf_first_wl_pct      100.010, 100.011     99.831, 99.848
resolved_changes                            0, 0
resolved_ns                                 655.7, 634.9
resolved_split_mv                           992.6, 923.5
CPU, both runs         991 s                651 s
wall time              8 min 19 s           5 min 28 s
peak memory            3.14 GB              3.13 GB
=====================  ===================  ===================

The energy is lower because the window from PWR rising to 500 ns after PWR
falls is 780 ns (seed 1) and 720 ns (seed 2) shorter, and the rail draws
about 8 pJ a microsecond while it is up and idle. The rail at the first word
line is lower because the first word line now rises about 0.2 us after WAKE
instead of about 1 us. The before figures of wake_lead_ns measure WAKE
ahead of the fixed first read, and the after figures WAKE ahead of the edge
that samples word 0.

At ss (``signoff sim signoff/hakpuf.toml readout --corner ss --samples 2
-j 2``, 691 s of CPU for both runs, 5 min 51 s) every row of the deck held
for seeds 1 and 2: bit_errors 0 and 0, resolved_changes 0 and 0 (the array
resolved 1307 and 1323 ns after PWR rose, at least 1148 mV apart),
wake_lead_ns 206.1 and 208.7, vpuf_first_wl_pct 99.83 and 99.84, ramp_us
1.355 and 1.456, ramp_dip_mv 0.52 and 0.85, turnon_kick_mv 8.6 and 8.9.

At ff, sf and fs (``signoff sim signoff/hakpuf.toml readout --corner
ff,sf,fs --samples 2 -j 2``, 1,753 s of CPU for the six runs, about 292 s
each) every row of the deck held as well. The next table gives seeds 1 and
2.

======  ==========  ================  ============  =================  ============
Corner  bit_errors  resolved_changes  resolved_ns   resolved_split_mv  wake_lead_ns
======  ==========  ================  ============  =================  ============
ff      0, 0        0, 0              375.9, 409.0  991.4, 990.2       208.1, 219.0
sf      0, 0        0, 0              787.5, 817.4  868.1, 868.4       212.6, 218.9
fs      0, 0        0, 0              447.6, 462.7  1061.1, 1059.9     213.1, 214.2
======  ==========  ================  ============  =================  ============

The rail at the first word line was at least 99.69 % of VDD (sf) and the
ramp took 0.708 to 1.270 us over these corners.

The main job (``/usr/bin/time -v make run``, the same two runs at tt) took
5 min 39 s of wall time and 667 s of CPU on the shared machine, with other
simulations beside it (load average about 4.7). It was not timed on an idle
machine.

Turn-off deck
-------------

Symptom: the discharge deck cost about 80 s of CPU for 515 ns, nearly three
times a power-up's cost per simulated nanosecond.

Cause: with ``.option acct`` a run at tt (seed 1, 66 s) spent 21 s reading
and expanding the netlist, 17 s in an operating point of only 44
iterations, and 32 s in a transient of 551 time points (59 ms each, the
same as a power-up's). Each operating point iteration took about 0.39 s
against 13 ms for a transient one. Under ``.ic`` without ``uic``, ngspice
clears the matrix row of every set node against every node of the circuit
in each operating point iteration, and the checkerboard sets 518 nodes of a
circuit of about 20,800 equations. The transient itself was at the 1 ns
maximum step throughout.

Fix: the deck now also carries the turn-off rows and the second power-up,
so the fixed costs are shared. PWR falls on the edge of 30 ns, stays low
for the sequencer's least off time of 25 cycles (500 ns) and rises again,
and the run stops at WAKE. The residual is read at the end of the off time,
just before PWR rises, and the turn-off figures over the off time. The
checkerboard now sets only the high node of each cell, and the operating
point pulls the other one low, so 262 nodes are set instead of 518. The
operating point then took 8.7 s instead of 16.1 s in the same 44
iterations, and every figure stayed the same to the digits printed. A run at
tt (seed 1) took 134 s, of which 17 s netlist, 9 s operating point and
111 s transient (1,725 time points, 1.1 us of it the ramp to WAKE).

The figures before and after are from ``/usr/bin/time -v signoff sim
signoff/hakpuf.toml discharge --corner tt --samples 2 -j 2`` (extracted
core), before at commit 542e424 (the turn-off figures then from the readout
bench of the same commit), after from the new deck with ``.option acct``
added and the checkerboard that sets one node a cell. The following table gives seeds 1 and 2.

=====================  ===================  ===================
Figure                 Before               After
=====================  ===================  ===================
residual_mv            0.03977, 0.03160     0.03976, 0.03160
start_pct              99.980, 99.977       99.979, 99.977
peak_off_mv            0.469, 0             0.903, 0
hg_rise_ns             2.161, 2.090         2.167, 2.076
hg_below_mv            131.4, 125.9         129.3, 118.5
wake_low_ns            1.634, 1.660         1.646, 1.670
wake2_vpuf_pct         97.74, 98.40         97.72, 98.40
CPU, both runs         141 s                286 s
wall time              1 min 13 s           2 min 31 s
peak memory            3.11 GB              3.13 GB
=====================  ===================  ===================

The old discharge deck printed peak_off_mv as 0.905 and 0 over its own
515 ns. The readout's second power-up followed an off time of 1 us, this
deck's one of 500 ns.

At the other corners (``signoff sim signoff/hakpuf.toml discharge --corner
ff --samples 2 -j 2`` and the same with ``--corner ss,sf,fs``) every row of
the deck held. Both seeds together took 375 s of CPU at ff, and the six runs
at ss, sf and fs 862 s. The next table gives seeds 1 and 2.

======  ==============  ===========  ==========  ============  ===========  ==============
Corner  residual_mv     peak_off_mv  hg_rise_ns  hg_below_mv   wake_low_ns  wake2_vpuf_pct
======  ==============  ===========  ==========  ============  ===========  ==============
ss      0.0241, 0.0215  0, 0         3.61, 3.44  45.5, 38.8    2.70, 2.83   97.91, 98.61
ff      0.0388, 0.0397  0, 0         1.63, 1.58  169.0, 161.7  1.13, 1.14   97.32, 97.92
sf      0.0287, 0.0258  0, 0         2.71, 2.59  167.8, 158.2  1.97, 1.98   97.72, 98.40
fs      0.0415, 0.0152  8.8, 9.7     1.78, 1.70  72.0, 69.8    1.39, 1.40   97.75, 98.38
======  ==============  ===========  ==========  ============  ===========  ==============

The readout bench had given HG 183 to 185 mV below VSS at ff, against
the 200 mV of hg_undershoot.

DIS-driver fault on a short bench
---------------------------------

Symptom: the planted DIS-driver fault (``tests/faults/dis_pullup_source.patch``)
reran the discharge row at all ten corner and seed runs one at a time, about
12 minutes of a sign-off, and the turn-off deck is now longer still.

Fix: the fault is aimed at the row dis_hold of a short bench. The
dis_driver deck holds the ramp driver, the core's header and MND as drawn,
the 1,024 clamp gates on DIS and the 512 cell PMOS on VPUF each lumped into
one device of their summed width, and the extracted wire loads of DIS and
VPUF at tt. From the powered state it drops PWR and holds it low for the
least off time of 500 ns. The row holds the lowest DIS from 20 ns after PWR
falls to the end of the off time above 90 % of VDD at every corner. The
deck runs without mismatch, five runs in 13 s of CPU (``signoff sim
signoff/hakpuf.toml dis_driver --corner tt,ss,ff,sf,fs -j 2``). On the
clean design DIS stays at 100 % of VDD at every corner and VPUF ends below
0.5 uV.

With the patch applied, ``signoff run signoff/hakpuf.toml --only faults``
failed dis_hold at all five corners, DIS reaching only 23.9 to 51.4 % of
VDD, with VPUF ending 0.8 to 282 mV above VSS. In the same run the other two
planted faults failed their rows (model_ones_fraction at 87.9 and 88.3 %,
sequencer_bench with 11). That check then runs the whole spec on the clean
copy, an estimated two hours at two runs at once, and it was stopped there,
so the faults check has no verdict.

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
   abs(Q - QB) reaches 50 mV, against the mean 0.57 V). Taken from the saved
   tables of the ten runs above, offsets at each cell's own deciding rail
   (abs(Q - QB) at 20, 50, 100 or 200 mV) gave 95.3 to 100 % at sf seed 2 but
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
abs(Q - QB) reaches 50 mV in the free run (0.68 to 0.69 us at sf, 0.65 to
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

The offsets are now weighted over each cell's regeneration (next entry).
Which of the missed flips are sign misses was then examined on the tables of
the agreement runs at tt, seeds 1 and 2. Every missed flip is a cell whose
offset plus residue lies within about 2 mV of zero at one of its two
temperatures, mostly a cell whose residue nearly cancels its tied offset.
At -40 C all three flips of each seed are missed by every form tried below.
The array flips r11c12, r13c14 and r4c15 (seed 1) and r1c11, r3c10 and
r6c12 (seed 2) there, while their weighted offset plus residue keeps its
sign, from -0.5, +1.6 and +1.1 mV (seed 1) and +1.0, -0.5 and -0.4 mV
(seed 2) at 25 C.

Attempt 1 is the weighted bench itself (``signoff sim signoff/hakpuf.toml
agreement --corner tt --samples 2 -j 2``, commit 6624da6, extracted core).
Attempts 2 to 4 were computed with the functions of ``hakpuf/cell.py`` from
the tables of that run and were not kept.

The next table gives flips_missed and the model's flips for seeds 1 and 2.

====================================================  ==========  ===========
Offset                                                Missed      Model flips
====================================================  ==========  ===========
At the deciding rail (commit 542e424)                 6 and 5     6 and 4
1 Weighted over the whole regeneration (the bench)    6 and 5     7 and 5
2 Weighted, tied ramps 10 mV past the mean rail       6 and 5     5 and 4
3 Linear solution up to each cell's own 50 mV point   5 and 5     7 and 3
4 Linear solution from the release, g of either sign  6 and 4     7 and 8
====================================================  ==========  ===========

Attempt 2 kept the earlier ramp length, where the weights have settled
to about 0.75 in the median cell and 0.45 to 0.65 in the least. Attempt 3
took the sign of v0 plus the unnormalised integral up to the time each free
cell passes 50 mV, which is exact for the linear latch, since the sign is
set once the cell has decided. Attempt 4 started the integral as DIS falls through 5 % of VDD
and let the rate go negative where the latch does not regenerate, so that
the residue decays towards the passive balance. The integral of the rate
never falls below -0.007, so little changes. The sign match at 25, -40
and 85 C stays at 96.9 to 99.6 % in every attempt, 1 to 8 cells at a
temperature, so the premise of the limit of 4 does not hold. Of these
attempts, the best figure is 5 at both seeds (attempt 3). Once the stepped
tied ramp was matched to the other one by VPUF and the weighting started at
the clamp release (entry "Tied ramps out of step" below), the bench
itself gave 5 and 4, the best figure so far. The row is out of reach of the
offset extraction after these attempts and stands in ``signoff/pending``.

Every missed flip is also a late cell. Its abs(Q - QB) passes 50 mV at a rail
of 0.74 to 1.14 V, against means of 0.54 to 0.78 V over the array, when
most of the array has already decided and draws on the shared lines. The
tied ramps, in which no cell regenerates, do not see that, which may leave
the error of about 1 mV. This was not tested.

Offsets weighted over the regeneration
--------------------------------------

The model and agreement benches took each cell's tied-ramp offset where
VPUF crosses one deciding rail, where the free cells' abs(Q - QB) reaches
50 mV on average. core_skew already weighted its offset over the
regeneration, but with the Q-QB capacitance Cd fixed at 2 fF, which the
node capacitors of a later release would change several-fold.

With Q - QB = v and a tie voltage u, the tie current is I0 + g u - Cd du/dt,
where Cd is half of each node's capacitance plus the Q-QB coupling. All
three benches now weight the offset by a exp(-integral of a), a = g / Cd,
where g is positive, and add the release residue as before. The stepped
tied ramp carries a 1 mV triangle on every tie, 2 ns long (4 ns in
core_skew), where the cells decide, and Cd = -sum(I du) / sum(du^2 / dt) over it, so
each cell gets its own measured capacitance. The conductance is bridged by
a straight line over the pulse and 1 ns after it. The agreement bench's tied
ramps now run 10 mV past the rail where its last cell passes 50 mV instead
of 10 mV past the mean rail, because the weights of the late cells had
settled to only 0.45 to 0.65 there, and its free power-ups end once every cell
is past 0.5 VDD instead of 0.6 VDD.

Adding 1 fF across Q and QB of each of the 64 model cells (model bench at
tt, seeds 1 and 2, a deck change not kept) raised the measured Cd from
1.101 to 2.086 fF, within 1.5 % of the added 1 fF. The measured Cd is
1.10 fF on the schematic cell of the model bench, 2.04 to 2.05 fF on the
extracted core of the agreement bench at tt, and 2.041 fF on the inner
cell of core_skew at tt, taken there at a 1.01 V rail against 0.64 V in
the agreement bench, so its bias dependence is weak.

The weighted rail was to lie within 20 mV of the 50 mV rail at tt, ss and
ff. It lies 50 to 55 mV below it at tt on both benches. On the model bench
(``signoff sim signoff/hakpuf.toml model --corner ss,ff --samples 2 -j 2``,
commit b3270a8) the largest gap over the three temperatures is 51.6 and
55.2 mV at ss and 44.1 and 45.7 mV at ff, with Cd of 1.135 and 1.069 fF.
With the added 1 fF it is 76.8 and 82.9 mV at tt. No project row was
added. The weights peak where the integral of a is near 1, while a
cell reaches 50 mV where exp(integral of a) - 1 is 50 mV over its offset
plus residue, later for the small offsets, so the mean 50 mV rail lies
above the weighted one.

The next table gives the model bench at tt (``signoff sim
signoff/hakpuf.toml model --corner tt --samples 2 -j 2``, schematic cells),
seeds 1 and 2, before (commit 542e424) and after (commit fea6a52).

===================  ===================  ===================
Figure               Before               After
===================  ===================  ===================
sign_match_pct       100 and 100          98.44 and 100
offset_sigma_mv      37.58 and 37.03      35.83 and 36.38
offset_mean_mv       0.18 and 4.80        -0.19 and 5.72
offset_to_noise      12.94 and 14.12      12.40 and 13.17
ones_pct             50.19 and 55.14      49.79 and 56.22
within_pct, -40 C    3.53 and 3.62        3.96 and 3.88
within_pct, 85 C     3.44 and 3.43        3.91 and 3.74
noise_pct            3.44 and 3.46        3.61 and 3.51
deciding_rail_v      0.610 and 0.608      unchanged
weighted_rail_v                           0.559 and 0.558
rail_gap_mv                               50.5 and 50.6
node_cap_ff                               1.101 and 1.102
===================  ===================  ===================

The one cell against its offset at seed 1 (cell 60) has a weighted offset
of +6.80 mV and a residue of -6.73 mV, against a bit of 0. Drift
correlation falls from 0.79 to 0.94 to 0.62 to 0.79.

The next table gives the agreement bench at tt (``signoff sim
signoff/hakpuf.toml agreement --corner tt --samples 2 -j 2``, extracted
core), seeds 1 and 2, before (commit 542e424) and after (commit 6624da6).

=====================  ===================  ===================
Figure                 Before               After
=====================  ===================  ===================
sign_match_pct, 25 C   99.61 and 97.27      98.83 and 97.66
sign_match_pct, -40 C  98.83 and 98.44      98.83 and 98.44
sign_match_pct, 85 C   98.05 and 97.27      99.22 and 96.88
array_flips            10 and 7             10 and 7
model_flips            6 and 4              7 and 5
flips_missed           6 and 5              6 and 5
error_pp               0.78 and 1.17        1.17 and 0.78
weighted_rail_v, 25 C                       0.593 and 0.585
deciding_rail_v, 25 C  0.646 and 0.639      unchanged
rail_gap_mv                                 52.5 and 54.9
node_cap_ff                                 2.044 and 2.054
=====================  ===================  ===================

The array flips the same cells in both runs. At seed 1 it flips r4c15,
r11c12 and r13c14 between 25 and -40 C, and r3c8, r5c5, r5c12, r7c14,
r11c10, r12c0 and r13c14 between 25 and 85 C. At seed 2 it flips r1c11,
r3c10 and r6c12 at -40 C, and r4c8, r6c13, r7c5 and r10c13 at 85 C.

The next table gives the cells whose offsets change sign.

======  =====  ==========================  ==========================
Seed    Temp   Before                      After
======  =====  ==========================  ==========================
1       -40 C  r12c0                       r3c6, r5c12, r12c0
1       85 C   r3c6, r3c8, r5c5, r12c0,    r3c8, r5c5, r7c14, r13c14
               r13c14
2       -40 C  none                        r12c9
2       85 C   r4c8, r6c12, r7c5, r8c10    r4c8, r6c12, r7c5, r12c9
======  =====  ==========================  ==========================

core_skew at tt (``signoff sim signoff/hakpuf_core.toml core_skew --corner
tt``, extracted core) gave 0.1571 mV with Cd = 2 fF (commit 542e424) and
0.1572 mV with the measured 2.041 fF (commit b3270a8), with an offset of
-0.087 mV and a residue of -0.070 mV in both, and a weighted rail of
0.583 and 0.585 V. Its free cell, which has no mismatch, passes 50 mV only
at a 1.01 V rail.

The next table gives the CPU of each ``signoff sim`` command above, user
plus system from ``/usr/bin/time -v`` on the shared machine, and the peak
resident size. The model and agreement commands ran two runs at once, and
core_skew one run.

===========  ===================  ===================  ========
Bench        Before               After                Peak
===========  ===================  ===================  ========
model, tt    107 s                120 s                0.66 GB
agreement    798 s                980 s                3.08 GB
core_skew    117 s                123 s                2.70 GB
===========  ===================  ===================  ========

The agreement runs cost about 490 s each against 399 s. The free power-ups
ending at 0.5 VDD saved 4.5 % of their time points (the 85 C runs ended 90
to 115 ns earlier), and the longer tied ramps added 65 % to theirs.
Ending the tied ramps 0.1, 0.2 or 0.3 V past the mean deciding rail instead
would have cut them to 59 to 98 % of their present length, but turned the
sign of offset plus residue in up to 2, 1 and 1 of the 256 cells at a
temperature (tables of the runs above), so they still run to the last
cell's rail.

Tied ramps out of step
----------------------

The model bench at sf (``signoff sim signoff/hakpuf.toml model --corner
sf,fs --samples 2 -j 2``, commit be5a98b, schematic cells) missed
within_class_model at seed 1, with within_pct of 13.44 and 13.24 % against
at most 10 %. The drift mean was +8.9 mV at both temperatures and the drift
sigma 10 to 11 mV, while the per-cell form gave 4.2 and 2.9 %. At 25 C the
weighted offsets had a mean of -11.4 mV against -1.0 and -0.7 mV at -40 and
85 C. Positive offsets were pulled towards zero (cell 19 at +43.6 mV
against +89.4 and +73.1 mV) and negative ones away from it (cell 12 at
-106.3 mV against -63.4 and -64.3 mV), and the settled share of cells 6, 12
and 14 fell to 0.73 to 0.84.

In that run the unstepped tied ramp at 25 C ran behind the stepped one and
the free power-up. The lag was 0.15 ns at a VPUF of 0.2 V and grew to
1.34 ns at 0.5 V and 1.37 ns beyond. The conductance was the difference of the
two tied ramps at equal time, so it took up the slope of the tie current
times the lag, divided by the 1 mV step. That error is positive where the
tie current rises along the ramp and negative where it falls, so positive
offsets shrank and negative ones grew. The initial transient solutions of
the ramp's nodes were equal in the three 25 C runs, and running the
temperatures in the order -40, 25 and 85 C (a deck change not kept) gave
the same figures to the last digit, so the first run after the operating
point is not the cause. The lag is most likely a different step sequence of
the integrator along the ramp, which was not examined. It is within the 1 %
accuracy of the ramp time at the 1 ns maximum step. In the ten runs of the
five corners below, the largest lag between the tied ramps elsewhere is
0.16 ns (fs, seed 1, 85 C).

The stepped table is now put on the unstepped one at equal VPUF. Each time
point where VPUF rises to a new height between 10 and 95 % of its top is
matched to the time at which the stepped ramp first reaches that height,
and the shift is held between and beyond those points. This alone brought
within_pct at sf seed 1 to 7.4 and 6.1 % (tables of the run above). The
rest came from the fall of DIS, where the tie currents swing fast and the
0.2 to 0.4 ns left between the ramps read as up to 100 nS of conductance
before the clamps release, an integral of a of about 0.7 in cell 13. The
weighting now starts where the unstepped ramp reaches the VPUF at which
DIS of the free power-up falls through 5 % of VDD, because the release
residue already holds everything before it. Starting at the release with
the ramps still compared at equal time gave 13.5 and 13.4 %.

With the matched tables, the linear latch integrated from each release
residue follows the free Q - QB of cells 0, 14, 19, 23 and 44 at 25 C
within 12 % (5.6 mV at most) up to 50 mV, against 10 to 104 % (4 to
20 mV) from the tables compared at equal time. At a VPUF of 0.60 V cell
44 reaches 39.5 mV free, 41.8 mV from the matched tables and 55.5 mV from
the others. Cell 13, whose residue of +15.5 mV nearly balances its offset
of about -16 mV, stays close to its balance point, and the prediction
departs from it by up to 28 mV against 80 mV.

The next table gives the model bench at sf, seed 1, schematic cells,
before (the sf,fs command above, commit be5a98b) and after (``signoff sim
signoff/hakpuf.toml model --corner tt,ss,ff,sf,fs --samples 2 -j 2``,
commit 77787e5). Pairs are at -40 and 85 C, and the rails at 25, -40 and
85 C.

==================  =======================  =======================
Figure              Before                   After
==================  =======================  =======================
within_pct          13.44 and 13.24          4.04 and 4.45
within_cells_pct    4.15 and 2.88            3.84 and 3.52
drift_mean_mv       8.93 and 8.99            0.06 and 0.50
drift_sigma_mv      11.19 and 10.39          3.66 and 3.21
drift_correlation   -0.12 and -0.37          0.64 and -0.33
offset_mean_mv      -6.72                    -0.47
offset_sigma_mv     35.28                    35.81
tied_sigma_mv       41.42                    35.57
offset_to_noise     15.23                    13.08
ones_pct            42.47                    49.48
settled_share_min   0.730                    0.983
outlier_cells       2                        0
weighted_rail_v     0.652, 0.816, 0.523      0.654, 0.817, 0.523
==================  =======================  =======================

The next table gives the model bench at tt, seeds 1 and 2, before
(``signoff sim signoff/hakpuf.toml model --corner tt --samples 2 -j 2``,
commit fea6a52, the same model bench as be5a98b) and after (the five-corner
command, commit 77787e5). Pairs in a cell are seeds 1 and 2.

=======================  =================  =================
Figure                   Before             After
=======================  =================  =================
within_pct, -40 C        3.96 and 3.88      3.92 and 3.81
within_pct, 85 C         3.91 and 3.74      4.13 and 3.92
within_cells_pct, -40 C  3.40 and 3.79      3.38 and 3.61
within_cells_pct, 85 C   3.71 and 3.21      3.82 and 3.12
sign_match_pct           98.44 and 100      100 and 100
offset_mean_mv           -0.19 and 5.72     -0.19 and 5.72
offset_sigma_mv          35.83 and 36.38    35.86 and 36.41
noise_pct                3.61 and 3.51      3.60 and 3.51
weighted_rail_v, 85 C    0.460 and 0.456    0.473 and 0.466
rail_gap_mv              50.5 and 50.6      49.4 and 50.4
=======================  =================  =================

Over all ten runs of that command, within_pct lies between 3.51 and
4.58 % (tt 3.81 to 4.13, ss 3.51 to 3.57, ff 3.90 to 4.54, sf 3.75 to
4.45, fs 3.78 to 4.58), against 3.47 to 13.44 % before. No cell is left
out of any statistic by this change, and outlier_cells is 0 or 1 at every
corner and seed (1 at tt and ss seed 2, 0 elsewhere). noise_distance_stretch
stays missed at 3.0 to 3.6 %, as before. At fs and 85 C the clamps release
only 8.6 ns before the mean deciding rail at seed 1 and the release residue
has a sigma of 65 mV, so most of the decision is made while DIS falls. The
weighted rail there now lies above the deciding rail (0.500 against
0.449 V), and rail_gap_mv at fs rises from 42.9 to 50.8 mV at seed 1.

The agreement bench takes the same weighting, so it was run again
(``signoff sim signoff/hakpuf.toml agreement --corner tt --samples 2 -j 2``,
extracted core, commits dd074af to ff7decc, which differ from 77787e5 in
tests and comments only). Its tied ramps lie within 0.03 ns of each other
at every temperature, so the change there comes from starting the
weighting at the release. The next table gives seeds 1 and 2 before
(commit 6624da6) and after.

=========================  =================  =================
Figure                     Before             After
=========================  =================  =================
error_pp                   1.17 and 0.78      0.39 and 0.78
flips_missed               6 and 5            5 and 4
flips_found                4 and 2            5 and 3
model_flips                7 and 5            8 and 8
array_flips                10 and 7           10 and 7
sign_match_pct, 25 C       98.83 and 97.66    98.83 and 97.27
cold_sign_match_pct        98.83 and 98.44    99.22 and 98.44
hot_sign_match_pct         99.22 and 96.88    100 and 98.05
cold_model_pct             1.17 and 0.39      0.78 and 0.78
hot_model_pct              1.56 and 1.56      2.34 and 2.34
weighted_rail_v, 85 C      0.503 and 0.495    0.560 and 0.534
rail_gap_mv                52.5 and 54.9      49.7 and 48.4
=========================  =================  =================

The model now finds r11c10 (seed 1) and r10c13 (seed 2) at 85 C. It no
longer flips r3c6 at -40 C (seed 1, not flipped by the array), and newly
flips r11c12 at 85 C (seed 1), r8c12 at -40 C and r1c11 and r3c10 at 85 C
(seed 2), none of which the array flips there. agreement_flips_missed
stays missed at seed 1 (5 against at most 4) and is met at seed 2.
model_agreement and agreement_sign_match are met at both seeds. The
command took 960 s of CPU (947 s user, 13 s system, two runs at once,
peak 3.08 GB) against 980 s before, with no change to the deck.

The deck is unchanged. The five corners took 390 s of CPU in one command
(381 s user, 9 s system, ten runs, two at once, peak 0.66 GB), against
424 s for the same ten runs in three commands before (tt, ss and ff, sf
and fs), so the difference is the load of the shared machine.

Identity power-ups past resolution
----------------------------------

Symptom: in the CI run of commit 542e424 the powerup, temperature and
uniqueness benches took 228, 294 and 240 s a run, 56 CPU-minutes of the
242, for eight power-ups a corner and seed.

Cause: each power-up ran to WAKE and 10 clock cycles on (200 ns after
WAKE), where the sequencer reads. At tt every cell has resolved 0.6 to
0.9 us after the start, well before WAKE, and the bits do not change after
that.

Fix: each power-up now ends at the first time point at which every cell
has resolved, that is, abs(Q - QB) exceeds half the supply, the test by which
``hakpuf/bits.py`` reads a bit. A B-source written by
``benches/resolved.py`` counts the resolved cells (``resolved.inc`` for
one macro, ``resolved_dies.inc`` for the 512 cells of the uniqueness
bench), and ``stop when`` ends the run at the full count. The B-source is
evaluated at the last Newton iterate of a point, so the control block
checks the stored point with the same test before the dump and otherwise
goes on a point at a time. If the cells have not all resolved by WAKE plus
10 cycles, the power-up ends there as before, the dump is written and the
bit reader fails on the unsettled cells. The dump files and their format
are unchanged. Note that a power-up whose cells resolve before WAKE no
longer checks that WAKE rises, which the readout rows judge at every
corner.

The first version tested each cell inside an ``if`` condition, where
ngspice leaves the braces of ``{$row}`` in the vector name. Every test
failed with a warning and the run failed, although the dumps were right.
The split is now taken into a vector with ``let`` first. A run of the
fallback alone (a copy of the powerup deck at 1.80 V whose test never
passes) then showed that ngspice reads ``(waking eq 0) and (...)`` as the
vector ``wakingeq0``, so WAKE was never taken and the run stepped on a
point at a time to the end of its 100 passes without a dump. The control
block now uses plain conditions in nested ``if`` blocks only. The same
fallback run, repeated, ended at WAKE plus 200 ns (1.438 and 1.491 us,
seeds 1 and 2) with all 256 cells counted as unresolved, and wrote dumps
equal to those of the deck before within 1e-13 V.

The figures before (commit 542e424) and after at tt, seeds 1 and 2, from
``signoff sim signoff/hakpuf.toml BENCH --corner tt --samples 2`` with
``-j 2`` (``-j 1`` for uniqueness), are given in the next table. They come
from the extracted core. Every bit string of every dump is identical
before and after, compared cell by cell. split_mv, the mean abs(Q - QB), is
smaller because the dump is taken as the last cell passes half the supply.

===========  ============================  ====================  ====================
Bench        Figure                        Before (seed 1, 2)    After (seed 1, 2)
===========  ============================  ====================  ====================
powerup      ones_pct at 1.62, 1.80, 1.98  54.69, 55.08, 54.69   54.69, 55.08, 54.69
                                           48.44, 48.44, 48.44   48.44, 48.44, 48.44
powerup      supply_distance_pct           0.39, 0.39 and 0, 0   0.39, 0.39 and 0, 0
powerup      split_mv                      1796.45, 1796.53      1112.28, 1062.82
temperature  distance_pct at -40 and 85 C  1.17, 2.73            1.17, 2.73
                                           1.17, 1.56            1.17, 1.56
temperature  split_mv                      1796.45, 1796.53      1112.28, 1062.82
uniqueness   between_pct                   50.39, 49.61          50.39, 49.61
uniqueness   ones_pct, dies 1 and 2        55.08, 52.34          55.08, 52.34
                                           48.44, 44.92          48.44, 44.92
uniqueness   split_mv                      1796.59, 1796.52      1126.21, 1060.47
===========  ============================  ====================  ====================

The next table gives the CPU time of each command (user plus system, both
runs together, ``/usr/bin/time -v``) on the shared machine, and its peak
resident memory. The after column is commit 8a490e2. The first version
(commit a3de5dd, the same simulation with the parenthesised conditions)
took 343, 425 and 322 s, which shows how much the load of the machine
moves these figures.

===========  ===========  ==========  ===========
Bench        Before       After       Peak memory
===========  ===========  ==========  ===========
powerup      514 s        322 s       3.08 GB
temperature  710 s        466 s       3.16 GB
uniqueness   489 s        340 s       6.21 GB
===========  ===========  ==========  ===========

Block bench cost
----------------

Symptom: in the CI run of commit 542e424 the ramp bench took 236 s a run
for the one row that it serves in CI (ramp_bias_energy at tt), and the
ramp_loop bench 99 s a run at every corner and seed.

Cause: the ramp bench simulated the whole schedule (power-up, turn-off,
1 us off and a second power-up to WAKE), although the bias energy is
integrated from PWR rising to PWR falling. In the ramp_loop bench a run
was timed in segments with ``rusage`` (tt, seed 1, two runs at once): the
netlist took 14 s to read and expand, the transient to three quarters of
the rail 60 s (944 time points at the 1 ns maximum step, 3.5 Newton
iterations each, two thirds of it in device evaluation), and the six
operating points and AC sweeps 18 s together, 5 to 6 s of which for the
two at the top point, where the operating point needs about 260
iterations. The transient spent its first 100 ns before PWR rose.

Fix: the ramp bench now ends 20 ns after the schedule starts the fall of
PWR, and prints the figures of the first power-up. The same circuit and
schedule run to the second WAKE as bench ramp_schedule
(``benches/ramp_schedule.sp``), for the crossings. In the ramp_loop bench
PWR rises at 20 ns instead of 100 ns. The transient and its 1 ns maximum
step, the three points and the AC sweeps are unchanged, so most of its
cost remains.

The figures before (commit 542e424) and after at tt, seeds 1 and 2, are
given in the next table. The ramp figures come from ``signoff sim
signoff/hakpuf.toml ramp --corner tt --samples 2 -j 2`` (extracted core,
ramp driver from its schematic). The ramp_loop figures come from the same
command on a copy of the deck that adds ``rusage`` between the analyses,
which changes nothing in the simulation. Every figure of the first
power-up is unchanged to the printed digit, and so are the three points
of the ramp_loop bench (VPUF and HG), each unity-gain frequency and each
margin.

==========  ==================  ==================  ==================
Bench       Figure              Before (seed 1, 2)  After (seed 1, 2)
==========  ==================  ==================  ==================
ramp        bias_pj             8.5922, 9.20546     8.5922, 9.20546
ramp        ramp_us             0.924573, 0.975134  0.924573, 0.975134
ramp        wake_us             1.12222, 1.19582    1.12222, 1.19582
ramp        wake_vpuf_pct       97.7324, 98.3981    97.7324, 98.3981
ramp        turnon_kick_mv      10.15, 10.468       10.15, 10.468
ramp        ramp_dip_mv         0.256571, 0.334709  0.256571, 0.334709
ramp_loop   phase_margin_deg    91.5675, 91.2207    91.5675, 91.2207
ramp_loop   unity_gain_mhz      6.25498, 3.83342    6.25498, 3.83342
==========  ==================  ==================  ==================

The next table gives the CPU time of each command (user plus system, both
runs together) and its peak resident memory. The ramp_loop transient
fell from 944 to 864 time points.

==========  ===========  ==========  ===========
Bench       Before       After       Peak memory
==========  ===========  ==========  ===========
ramp        446 s        256 s       2.70 GB
ramp_loop   188 s        177 s       2.70 GB
==========  ===========  ==========  ===========

The core_discharge deck held one line for each cell's initial state, save
and test (1,886 lines). The initial states now come from
``benches/checkerboard_core.ic``, which ``benches/checkerboard.py`` writes
with the core configuration's names, and the saves and the largest
residual are ngspice loops (94 lines). The first loop named the nets as
the schematic does (``xcore.xr0c0.q``). The tool maps such names in the
deck's own lines to the extracted ones (``xcore.xr0c0_q``) but cannot map
a name built in a loop, so no cell was saved and the run failed. The loops
now use the extracted names. ``signoff sim signoff/hakpuf_core.toml
core_discharge --corner tt`` (extracted core) gives residual_mv 0.0280679
and rail_mv 0.011095 before (commit 542e424) and after, with 59 s of CPU
before and 48 s after.

The system bench ran to a fixed 3 us. At tt PWR is high for 1.64 and
1.72 us (seeds 1 and 2) from 510 ns, so the energy window closed at 2.65
and 2.73 us, and the last 270 ns were simulated for nothing but the
sequencer's outputs, which are settled long before. The run now ends at
2.8 us. The 510 ns before PWR rises are the sequencer's own off time of
25 cycles after reset and stay. ``signoff sim signoff/hakpuf.toml system
--corner tt --samples 2 -j 2`` (extracted core and RTL) gives the same
figures before (commit 542e424) and after: energy_pj 81.307 and 78.2389,
wake_us 1.12145 and 1.20344, pwr_high_us 1.64003 and 1.72, launch_ns
4.295 and 4.355, bit_errors, count_errors and health_fail 0, and ones
count 140 and 124. The cell, identity and flag dumps are identical byte
for byte. Both runs took 1,158 s of CPU before and 968 s after, with
3.15 GB at the peak.

The readpath and keeper benches were measured at commit 542e424 and left
as they are. ``signoff sim`` of readpath at tt took 69 s of CPU for its
one run (1.77 GB), 63 s of it in the transient, and of keeper at tt and
ff, each at 27 and 85 C, 70 s for the four runs (0.73 GB). A second
readpath run with ``rusage`` after its measures gave 2,218 time points
(339 of them rejected) and 9,857 Newton iterations over 12,047 equations,
with 56 of its 73 s in device evaluation. Most devices are the read ports
of the fourteen tied columns, which load the bitlines of the reads that the
rows judge, so nothing was removed.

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
so the faults check has no verdict. The clean CI runs of commits 2feb8c3
and b5183b9 then passed the faults check, 3 of 3, in 58 and 59 s.

Device bypass for the reads
---------------------------

Symptom: the reads of a readout run cost about 200 s of its 316 s at tt,
although every cell has resolved long before them.

Attempt: ``option bypass=1`` (and, in a second copy, also ``trtol=20``) was
set in the readout deck's control block at WAKE, before ``resume``, so that
the cells would decide without bypass and only the reads would use it.

Result: no effect. Both copies gave every figure of the deck at tt (seeds
1 and 2, extracted core) to the last printed digit, and 690 s and 709 s of
user time for the two runs, against 651 s without the option. In ngspice
45 an ``option`` given while a transient is stopped is taken up only by the
next analysis, not by ``resume``. The deck was left as it was.

Readout clock only around the reads
-----------------------------------

Symptom: the readout deck ran CLK from 3 cycles before the first read to 2
cycles after the last. REN holds the phase generator idle in those cycles,
and the short runs at tt give the idle clock -5.3e-5 pJ a cycle, so the
four cycles added time steps to the run and almost no energy.

Fix: CLK now runs from 1 cycle before the first read to the edge that
samples word 15, 18 cycles instead of 22, and wake_lead is taken on the 3rd
rising edge instead of the 5th. The energy of the run rose by 0.148 pJ at
seed 1 and 0.081 pJ at seed 2, far more than the four idle cycles that
moved to the added part (about 2e-4 pJ). The change of the integration
steps accounts for it, and it is 0.2 % of the figure. With the start alone
moved (first try, 1 cycle before the first read, the 2 cycles after the
last kept) the energy moved by the same amounts. Every other figure stayed
the same to the printed digits, and so did the 256 cell bits of both seeds.

The figures are from ``/usr/bin/time -v signoff sim signoff/hakpuf.toml
readout --corner tt --samples 2 -j 2`` (extracted core), before from the
run folders of the CI run of commit 2feb8c3, after at commit 5808160
with two other simulations beside it. The following table gives
seeds 1 and 2.

=====================  =====================  =====================
Figure                 Before                 After
=====================  =====================  =====================
energy_pj              81.4387, 78.8793       81.5858, 78.9600
energy_clock_pj        -0.00449, -0.00471     -0.00470, -0.00492
clock_cycle_pj         -5.257e-5, -5.320e-5   -5.257e-5, -5.320e-5
bit_errors             0, 0                   0, 0
ones_pct               55.0781, 48.4375       55.0781, 48.4375
ramp_us                0.939278, 0.969964     0.939278, 0.969964
wake_us                1.13759, 1.1905        1.13759, 1.1905
wake_lead_ns           202.01, 209.098        202.01, 209.098
vpuf_first_wl_pct      99.8313, 99.8478       99.8313, 99.8478
resolved_changes       0, 0                   0, 0
resolved_split_mv      992.593, 923.503       992.593, 923.503
ramp_dip_mv            0.425745, 0            0.425745, 0
turnon_kick_mv         10.194, 10.5287        10.194, 10.5287
CPU, both runs         651 s                  626 s
=====================  =====================  =====================

The CPU before is that of the same two runs on the shared machine at
commit 6270dcb, with other simulations beside both.

Ramp loop on the turn-off deck
------------------------------

Symptom: the ramp_loop bench (row ramp_phase_margin, ten runs) cost about
90 s a run, 60 s of which in a transient of the ramp driver and the core up
to three quarters of the rail, only to find its three AC points. The
discharge bench already ramps the whole macro up to WAKE at every corner
and seed.

Fix: the loop is measured on the discharge deck's second ramp, and the
ramp_loop deck and bench are removed. The deck instantiates the four
blocks as ``cells/hakpuf.spice`` connects them, except that the core's HG
input goes through the loop probe (VI and II, both zero in the
transient). The ramp pauses with ``stop`` at VPUF of one, two and three
quarters of VDD, runs on to WAKE, and then takes the three operating
points and the AC sweeps of Middlebrook's double injection as before. The
row ramp_phase_margin reads discharge.phase_margin_deg, and the cell
probes are named ``xcore.xr0c0_q``, for which ``benches/checkerboard.py``
now writes ``benches/checkerboard.ic``.

The first version kept the 1 GH chokes on HG and VPUF through the
transient, held at the powered state by their set sources. Their current
stayed under 2 fA, but the turn-off figures moved (hg_rise_ns 2.16654 to
2.14089, residual_mv 0.0397647 to 0.0375915 at seed 1), and the run took
355 s of CPU for both seeds. A choke with the swing of its node across it
adds a truncation error of its own, which cut the time steps during the
edges. In the transient each choke is now shorted by 1 mohm and cut off
from its node by 1e15 ohm, which pass under 2 fA (printed as choke_pa,
0.0018 pA), and the two resistors swap their values before the AC runs.
Up to the first pause the transient then takes the steps of the old deck.
Resuming after a pause can change the later steps, which moved
wake2_vpuf_pct in its fourth decimal at ss and fs (below).

The figures before and after are from ``/usr/bin/time -v signoff sim
signoff/hakpuf.toml discharge --corner tt --samples 2 -j 2`` (extracted
core), before at commit 6270dcb (equal to the CI run of 2feb8c3, which has
the same decks and cells), the margins before from the ramp_loop bench of
that CI run. Every discharge figure is the same to the printed digits. The
following table gives seeds 1 and 2.

=================  ====================  ====================
Figure             Before                After
=================  ====================  ====================
residual_mv        0.0397647, 0.0316037  0.0397647, 0.0316037
start_pct          99.9794, 99.9767      99.9794, 99.9767
peak_off_mv        0.903, 0              0.903, 0
hg_rise_ns         2.16654, 2.07599      2.16654, 2.07599
hg_below_mv        129.319, 118.534      129.319, 118.534
wake_low_ns        1.64555, 1.67025      1.64555, 1.67025
wake2_vpuf_pct     97.7247, 98.3999      97.7247, 98.3999
phase_margin_deg   91.5675, 91.2207      91.5686, 91.2214
unity_gain_mhz     6.25498, 3.83342      6.24107, 3.83282
=================  ====================  ====================

The margins before are those of the ramp_loop bench, on the first ramp
from a discharged rail. The next table gives HG and the margin at each
point of both ramps, where "under 1" marks a loop gain under 1 over the
whole band.

====  ======  =======  =========  =======  =========  =======  =========
Seed  Ramp    HG 1/4   Margin     HG 1/2   Margin     HG 3/4   Margin
====  ======  =======  =========  =======  =========  =======  =========
1     first   0.8451   93.614     0.7943   91.5675    0.8221   under 1
1     second  0.8489   93.762     0.7945   91.5686    0.8221   under 1
2     first   0.8549   94.015     0.7961   91.5119    0.8251   91.2207
2     second  0.8563   94.048     0.7962   91.5142    0.8251   91.2214
====  ======  =======  =========  =======  =========  =======  =========

HG is in volts and the margins in degrees. At the half and three quarter
points HG differs by less than 0.2 mV and the margin by at most 0.003 deg.
At the quarter point HG is up to 4 mV higher on the second ramp, and the
unity-gain frequency there is 8.66 MHz against 9.16 MHz at seed 1, but
that point is never the worst. The differences come from the history of
the ramp (the rail and the cells start from the residual of the off time
instead of a discharged array, PWR rises through 500 ohm without the
0.3 pF of the ramp_loop deck, and the decoder and readout hold the word
lines and bitlines in place of resistors) and from the pause, which lands
on the first time point past each level (VPUF 0.4507 V on the first ramp
and 0.4503 V on the second at seed 1).

The next table gives the CPU time of each command at tt (user plus
system, both seeds together, two runs at once) and its peak resident
memory, before at commit 6270dcb. The ramp_loop command is the same
``signoff sim`` call for that bench.

==========================  ===========  ==========  ===========
Bench                       Before       After       Peak memory
==========================  ===========  ==========  ===========
discharge                   242 s        270 s       3.13 GB
ramp_loop                   142 s        removed     2.70 GB
both                        384 s        270 s
discharge, chokes in tran                355 s       3.13 GB
==========================  ===========  ==========  ===========

The loop points add about 14 s a run to the discharge deck and save the
ramp_loop run of about 71 s, so the ten runs of the spec check should need
about 570 s less CPU on an idle machine. This was not measured in a whole
sign-off.

At ss and fs (``signoff sim signoff/hakpuf.toml discharge --corner ss,fs
--samples 2 -j 2``, 940 s of CPU for the four runs, 8 min 50 s) every row
of the deck held. residual_mv, start_pct, peak_off_mv, hg_rise_ns,
hg_below_mv and wake_low_ns were the same to the printed digits as in the
CI run of 2feb8c3, and wake2_vpuf_pct differed after the pauses. The next
table gives seeds 1 and 2, the margins before from that run's ramp_loop
bench.

======  ==================  ==================  ===================  ===================
Corner  wake2 before        wake2 after         Margin before        Margin after
======  ==================  ==================  ===================  ===================
ss      97.9094, 98.6066    97.9067, 98.6057    90.713, 90.7085      100.689, 100.096
fs      97.7477, 98.3789    97.7412, 98.3679    91.1374, 91.1117     91.1372, 91.1123
======  ==================  ==================  ===================  ===================

At ss the worst point of the first ramp is the quarter point, where the
loop gain just reaches 1 (unity gain at 5.59 and 5.16 MHz, margin 90.71
deg). On the second ramp HG there is 1.8 mV (seed 1) and 0.2 mV (seed 2)
lower, the loop gain stays under 1 over the whole band, and the worst
point becomes the three quarter point. At fs the quarter point goes the
other way (gain under 1 on the first ramp, 91.88 and 92.08 deg on the
second), and the worst point is the same on both ramps. The row therefore
no longer sees the first ramp's quarter point at ss, whose margin was the
lowest of the row in the CI run (90.709 deg).

Main job over four minutes
--------------------------

Symptom: ``make`` (one readout run at tt for each of seeds 1 and 2, side by
side) took 4 min 28 s of wall time at commit b5183b9 and 4 min 47 s (552 s
of user time, peak 3.13 GB) at commit b88f530, whose circuits and decks are
those of b5183b9, each on the idle 8-core machine with the Python
environment in place, against the 4-minute aim of architecture section 4
(design review finding 34).

Cause: the reads. A copy of the seed 1 run folder of that ``make`` was run
with ``ngspice -b`` and the same start-up file, with the wall clock and
``rusage everything`` printed at each stop of the schedule. The following
table gives where its 270 s went (extracted core, tt, seed 1).

=====================================  ==========  ===========  ==========
Span                                   Wall (s)    Time points  Iterations
=====================================  ==========  ===========  ==========
reading and expanding the netlist      10          \-           \-
operating point                        0.7         \-           \-
two idle-clock runs and ramp to WAKE   81.6        1,692        4,885
WAKE to the first read (10 cycles)     8.6         201          495
17 clocked cycles of the reads         151.1       1,899        8,886
PWR falling and 50 ns after it         9.1         \-           \-
the rest of the energy window          17.6        \-           \-
dumps and measurements                 3.6         \-           \-
=====================================  ==========  ===========  ==========

The reads take 110 accepted and 20 rejected time points a cycle (345
rejected in all), 4.7 Newton iterations a point against 2.5 between the
reads. Within a cycle the rising edge takes about 50 points over 4.4 ns
(steps of 5 to 150 ps after the breakpoints of CLK at 0 and 0.2 ns and of
A at 0.5 and 0.7 ns, then the word line, bitlines and sense), the falling
edge about 30 over 4 ns, and the rest 1 ns steps. Device evaluation is
69 % of the analysis time (53 of 78 s to WAKE): each of the 20,801
equations' 3,460 BSIM4 devices carries the kit's body-resistance network
(rbodymod = 1), and the matrix factor is 15 %. The ramp is held to 1 ns
steps and the reads to breakpoint edges (architecture section 4), so
neither part can take longer steps.

Attempts:

1. The reads from WAKE plus 10 cycles and the clock only around them
   (sections "Readout schedule from WAKE" and "Readout clock only around
   the reads"): from 7 to 9 minutes to 4 min 28 s.
2. Device bypass for the reads only, set at WAKE (section "Device bypass
   for the reads"): no effect, since ngspice 45 takes an ``option`` given
   while a transient is stopped only at the next analysis.
3. ``.option klu itl4=40`` on the same copy, so that no time point is cut
   for a Newton iteration limit: the same 15,723 iterations, 4,397 points
   and 367 rejected points to the last digit, and the same figures; every
   rejection is a truncation error rejection.
4. A lean copy: PWR at 10.5 ns in place of 110.5 ns, no idle-clock runs,
   and the run ended 50 ns after PWR falls as at the other corners, so
   without the energy figure. The same cell bits, ramp (0.939 us), WAKE
   (1.138 us) and resolved time (655.7 ns); 3,417 points and 226.7 s of
   wall time for ngspice alone, with 137 s in the reads. In the timed
   ``make`` ngspice started 6.5 s after ``make`` (the core's extraction
   and the run folders), and the seed 2 run ended 11 s after that of
   seed 1 (280 s against 270 s). At the same ratio the lean copy would
   give ``make`` about 242 s, at the aim within the 5 to 7 % by which the
   same run's time varied between repeats here (78.0 and 72.9 s to WAKE),
   and it gives up the energy figure that the main job prints.

Result: not mended. The main job keeps the readout bench of the sign-off
unchanged; the figure stands in ``signoff/pending`` (main_job_time) with
its best measurement, 4 min 28 s at commit b5183b9.

Clamps letting go while fast cells decide
-----------------------------------------

Symptom: on the within_array bench (``signoff sim signoff/hakpuf.toml
within_array --corner ff,fs --samples 2``, circuits of commit 417e74e,
extracted core) the array's own distance at 85 C against 25 C was 5.5 to
6.6 % at ff and fs, against a within-class distance of 3.9 to 4.6 % from
the model for the same corner and seed, so row within_model_array was
missed by 1.0 to 2.7 points. When DIS fell through 5 % of the supply,
VPUF was already at 429 to 505 mV and the largest abs(Q - QB) of any cell
was 108 to 449 mV at 85 C (13 to 19 mV at -40 C).

Cause: DIS gated MND and every clamp, and fell slowly so that MND hands
VPUF over to the header gradually. With fast NMOS the cells reach their
deciding rail sooner, and at 85 C DIS falls later still, so many cells
regenerated while their storage clamps were still letting go. Their bits
then followed the clamps' mismatch and the timing of the release, which
move with temperature and which the model, built on the keeper offset,
does not carry.

Attempts, each on a new gate CLR for the storage and read-node clamps,
with MND kept on DIS:

1. CLR = DIS and not PWR, with a 1 ns falling edge as PWR rises. The
   release kicks every storage node about 80 mV below ground with VPUF
   still at ground. The powerup bench at tt (seeds 1 and 2) gave a supply
   distance of 10.2 and 10.9 % at 1.62 V against 1.80 V (limit 5 %), and
   the release left up to 58 mV between Q and QB. A copy of the seed 1
   power-up at 1.62 V showed 19 mV on cell r0c13 with the 0.5 ns step and
   9 mV with a 20 ps step, so the edge was neither resolved by the
   benches' 1 ns step nor free of a clamp-set residue.
2. CLR following DIS through an inverter that trips near 0.5 V, a 1 ns
   release with VPUF near 0.2 V at tt. The model bench at tt gave a
   within-class distance of 6.2 to 7.5 % and a noise-only distance of 4.0
   to 4.4 % (3.5 to 3.6 % before), a listed miss worsened by over a
   tenth, because the release point moves with temperature. Left out.
3. CLR = DIS and not PWR, falling over about 20 ns through a W 1 um, L 1
   um pull-down as PWR rises, while MND still holds VPUF, with DIS now
   falling at one mirrored sink unit since it no longer drives the clamp
   gates. The model bench at tt gave 3.8 to 4.0 % within-class and 3.5 to
   3.6 % noise-only, the powerup bench a supply distance of at most
   0.39 % at every process corner, and the within_array bench an array
   distance at 85 C of 0.8 to 2.3 % at ff and 0 to 0.8 % at fs against
   3.6 to 4.8 % from the model, with VPUF 5 to 20 mV at the release. The
   sign-off run of that commit (``make test`` at 68455f2, stopped after
   the discharge bench) then showed two faults. VPUF overshot VDD at
   turn-off by 118 to 181 mV (row turn_off_overshoot, at most 50 mV),
   because DIS, light and fast now, fired the HG pull-up and the follower
   before the clamps pulled the rail down through the keepers of every
   high node. The agreement bench at seed 1 gave error_pp 8.6 (row
   model_agreement, at most 4), its plain and stepped tied ramps at 85 C
   reaching 0.5 V 20 ns apart against 0.2 ns elsewhere, with DIS on a
   sink of 0.75 uA into about 40 fF and so pushed about by MND's drain.
4. Attempt 3 with DIS kept as it was (XMSP W 8 um, XMSN W 0.42 um and
   L 2 um) and a 1.4 pF MIM capacitor on DIS in place of the clamp gates,
   the HG pull-up NAND on CLR instead of DIS, and a CLR driver of W 16 um.
   On copies of the discharge deck (seed 1, extracted core) the turn-off
   overshoot was 22.6 mV at tt, 11.5 mV at ss and 29.2 mV at fs, HG
   reached 90 % 2.5, 4.7 and 2.0 ns after PWR fell, and HG stayed within
   7 mV of VSS. Without the larger driver HG took 5.2 ns at ss; with the
   follower also on CLR HG fell 239 to 287 mV below VSS.

The sign-off run of attempt 4 (a clean-clone ``.ci/run`` of commit
846fbbf, stopped after the agreement, discharge, model, powerup,
temperature and uniqueness benches) met every row that those benches
judged, with turn-off overshoot of 16 to 21 mV at tt, a supply distance of
at most 0.39 % at every process corner, abs(VPUF) of at most 18.6 mV at the
release and model_agreement at 1.56 and 0.39 points. But
agreement_flips_missed, a listed miss, rose from 5 to 7 at seed 1 (3 at
seed 2, against 4), which worsens its figure by over a tenth.

Attempt 5, on the model side, with the clamps still on DIS: the model bench
took the DIS wiring of the extracted core. Magic's extraction of the drawn
core gives DIS 347.5 fF to VSS, 125.2 fF to VDD, 102.7 fF to the storage
nodes, 30.5 fF to the bitlines, 13.3 fF to the read nodes and word lines,
619 fF in all, besides 72.8 fF to VPUF. The model bench had 99.8 fF, so its
clamps let go too early. On a copy of ``benches/model.sp`` with 619 fF
(``signoff sim`` of the model bench at tt and ff and of the within_array
bench at fs, seeds 1 and 2, beside the same benches at commit b06e8c0):

- At tt, seed 1, VPUF at the release rose from 256, 321 and 353 mV (-40,
  25 and 85 C) to 326, 410 and 451 mV, against 345, 418 and 459 mV on the
  extracted array (temperature bench, clean CI run of commit 2242185). Over
  seeds 1 and 2, the model's within-class distance went from 3.8 to 4.1 % to 3.9 to 4.5 %,
  the noise-only distance from 3.5 to 3.6 % to 3.4 to 3.5 %.
- At fs, seed 1, VPUF at the release went from 314, 384 and 423 mV to
  403, 489 and 550 mV, against 431, 474 and 505 mV on the array. 60 and 50
  of the 64 cells (seeds 1 and 2) were past 50 mV of abs(Q - QB) at the
  release at 85 C, against 201 and 169 of 256 on the array (agreement
  deck, below).
- The free cells of the model bench then flipped 17.2 % (ff) and 15.6 to
  18.8 % (fs) at 85 C against 25 C, both seeds, against 1.6 to 6.2 %
  before. At ff, seed 2, the model's within-class distance at 85 C came to
  11.2 % (16.3 % per cell), over the 10 % limit of within_class_model. At
  ff seed 1 and at fs the model gave no figure at all, because VPUF passed
  the deciding rail before the clamps let go, where the tied offset,
  weighted from the release, and the noise window from the release to the
  deciding rail have no meaning.

The same happens on the extracted array itself. The agreement bench run
at fs, 1.98 V (``signoff sim signoff/hakpuf.toml agreement --corner
fs --at vdd=1.98 --samples 2``) put the array's deciding rail at 85 C at
476 and 460 mV, below VPUF at the release (506 and 464 mV), so no tied
offset could be formed there either. So a model built on the keeper offset
at the tie cannot follow the array at ff and fs while the cells decide
before the clamps let go. This attempt was not landed: the model bench
kept its 99.8 fF, on which its within-class figure at ff and fs was no
bound on the array.

Fix: the release of attempt 4, judged on a model bench that carries the
drawn loads.

1. The model bench now reads the wiring of the extracted core from the
   netlist that signoff gives: each net's capacitance to the other nets,
   lumped to ground, and the couplings between CLR, DIS and VPUF. With the
   clamps still on DIS (commit 77d7c04: 619.2 fF on DIS, 255.6 fF on VPUF,
   72.8 fF between them) the bench showed the fault itself. ``signoff sim``
   of the model bench at tt, ff and fs, seeds 1 and 2, gave a within-class
   distance of 3.86 to 4.43 % at tt, 8.57 % at ff seed 2 (85 C), and no
   figure at ff seed 1 or at fs, where VPUF never rose through the
   deciding rail after the release.
2. The clamps went back on CLR as in attempt 4 (commit 7845ba5). The drawn
   core gives CLR 618.8 fF, DIS 1.6 fF, VPUF 258.8 fF and 67.4 fF from CLR
   to VPUF. ``make test`` at that commit (whole sign-off, nothing else
   running) gave a within-class distance of 3.46 to 4.61 % at every
   corner, within_model_array met by 1.94 to 3.90 points at ff and fs, and
   abs(VPUF) at the release of 0.3 to 21.1 mV on the powerup, within_array
   and model benches (every process corner at 1.62 to 1.98 V and 25 C, ff
   and fs at -40 to 85 C, every corner at its own supply at -40 to 85 C),
   the largest abs(Q - QB) then being 10.5 to 26.1 mV. The extracted
   array's own distance at -40 and 85 C against 25 C at ff and fs was 0 to
   2.34 %, against 5.5 to 6.6 % at 85 C with the clamps on DIS. Turn-off
   overshoot was at most 34.0 mV, hg_pullup at most 4.75 ns (ss),
   model_agreement 0.39 to 1.56 points, and every other row held but two.
   agreement_flips_missed, a listed miss, went from 5 and 4 to 7 and 3
   (seeds 1 and 2), which this fault outweighs, since on the drawn loads
   the clamps on DIS miss within_class_model by more than a tenth.
   cell_sign_match_array fell to 90.6 % at sf seed 1 (entry below). The
   clean CI run of commit b89916d gave the same figures for every row but
   that one.

Single-rail sign match after the early release
----------------------------------------------

Symptom: with the clamps let go on CLR, ``make test`` at commit 7845ba5
gave a sign match of 90.6 % at sf seed 1 on the cell_ratio bench (64 tied
cells beside 192 free ones, row cell_sign_match_array, at least 95 %).

Cause: the bench took each cell's offset from the tie current at the
deciding rail alone. The clamps now let go about 360 ns before VPUF
reaches that rail at sf, and a free cell carries its offset from the
release on, over a span of VPUF where the offset differs from its value at
the rail.

Fix: the deck puts the 1 mV triangle on every tie of its stepped ramp, as
the model bench does, and the post script takes the offset weighted over
each cell's regeneration from the release on, which is the offset that the
model uses. ``signoff sim`` of cell_ratio at sf, seeds 1 and 2 (commit
b89916d, and the clean CI run of that commit): 95.3 and 98.4 %, with the
single-rail figure printed beside it as rail_sign_match_pct (90.6 and
95.3 %).

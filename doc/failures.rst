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

Unsettled cells at a coarse time step
   With a 5 ns maximum step the bit pattern changed and three or four cells
   were still unsettled at the sample time. The array benches keep a 1 ns
   maximum step.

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
   The skewed inverter tripped at 0.52 VDD at tt with a 1.26 um pull-up.
   A pfet_01v8 pull-up is near its threshold at 0.7 VDD. A 2.0 um pull-up
   and an L = 1 um pull-down give 0.56 VDD at tt, which the read margins
   accept (bitline_swing and keeper_pull rows). The 0.7 VDD target is not
   reached.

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
   CLK 12 cycles before the first read, and the ramp's idle clock energy is
   no longer in its energy figure.

* ---------------------------------------------------------------------------
* hakpuf_decoder.spice    static 4-to-16 word-line decoder
* ---------------------------------------------------------------------------

.subckt hakpuf_decoder VDD VSS A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6
+ WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15

* ---------------------------------------------------------------------------
* Address buffers
* ---------------------------------------------------------------------------

* A is launched half a nanosecond after the rising edge, while WLEN is
* still high. The long-channel pair holds the old address until WLEN has
* fallen, so that no other word line pulses at the edge. It tracks the
* phase chain of the readout over corners.

* A0
XMPI0    AN0    A0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ small load on the sequencer
XMNI0    AN0    A0     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
XMPH0    AH0    AN0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ hold delay, 1.3 ns with the pair at tt
XMNH0    AH0    AN0    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPG0    AB0    AH0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=1    nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ hold delay, wider for two loads
XMNG0    AB0    AH0    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPT0    AT0    AB0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two NAND2 inputs
XMNT0    AT0    AB0    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum

* A1, sized as A0
XMPI1    AN1    A1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNI1    AN1    A1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPH1    AH1    AN1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNH1    AH1    AN1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPG1    AB1    AH1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=1    nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNG1    AB1    AH1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPT1    AT1    AB1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNT1    AT1    AB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* A2, sized as A0
XMPI2    AN2    A2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNI2    AN2    A2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPH2    AH2    AN2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNH2    AH2    AN2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPG2    AB2    AH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=1    nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNG2    AB2    AH2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPT2    AT2    AB2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNT2    AT2    AB2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* A3, sized as A0
XMPI3    AN3    A3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNI3    AN3    A3     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPH3    AH3    AN3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNH3    AH3    AN3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPG3    AB3    AH3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=1    nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNG3    AB3    AH3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPT3    AT3    AB3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNT3    AT3    AB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Predecoders
* ---------------------------------------------------------------------------

* P0 to P3 decode A1 A0, Q0 to Q3 decode A3 A2.
* P0
XMP0A    PB0    AB0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ NAND2 pull-up
XMP0B    PB0    AB1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP0C    PB0    AB0    PM0    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series, balanced edges
XMP0D    PM0    AB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP0E    P0     PB0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ four NAND3 inputs and wire
XMP0F    P0     PB0    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* P1, sized as P0
XMP1A    PB1    AT0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP1B    PB1    AB1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP1C    PB1    AT0    PM1    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP1D    PM1    AB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP1E    P1     PB1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMP1F    P1     PB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* P2, sized as P0
XMP2A    PB2    AB0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP2B    PB2    AT1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP2C    PB2    AB0    PM2    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP2D    PM2    AT1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP2E    P2     PB2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMP2F    P2     PB2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* P3, sized as P0
XMP3A    PB3    AT0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP3B    PB3    AT1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP3C    PB3    AT0    PM3    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP3D    PM3    AT1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP3E    P3     PB3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMP3F    P3     PB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* Q0, sized as P0
XMQ0A    QB0    AB2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ0B    QB0    AB3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ0C    QB0    AB2    QM0    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ0D    QM0    AB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ0E    Q0     QB0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMQ0F    Q0     QB0    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* Q1, sized as P0
XMQ1A    QB1    AT2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ1B    QB1    AB3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ1C    QB1    AT2    QM1    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ1D    QM1    AB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ1E    Q1     QB1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMQ1F    Q1     QB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* Q2, sized as P0
XMQ2A    QB2    AB2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ2B    QB2    AT3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ2C    QB2    AB2    QM2    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ2D    QM2    AT3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ2E    Q2     QB2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMQ2F    Q2     QB2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* Q3, sized as P0
XMQ3A    QB3    AT2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ3B    QB3    AT3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ3C    QB3    AT2    QM3    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ3D    QM3    AT3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMQ3E    Q3     QB3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMQ3F    Q3     QB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ---------------------------------------------------------------------------
* Word-line gates and drivers
* ---------------------------------------------------------------------------

* A word line carries 16 MR2 gates (about 16 fF) and the core's 12.5 fF of
* wire. WLEN is the input nearest the output, since it arrives last.

* WL0
XMG0A    WB0    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84  $ NAND3 pull-up, one of three
XMG0B    WB0    P0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG0C    WB0    Q0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG0D    WB0    WLEN   WM0    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ NAND3 pull-down, three in series
XMG0E    WM0    P0     WN0    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG0F    WN0    Q0     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW0P    WL0    WB0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 30 fF word line in about 0.2 ns
XMW0N    WL0    WB0    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ fall only has to beat precharge

* WL1, sized as WL0
XMG1A    WB1    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG1B    WB1    P1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG1C    WB1    Q0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG1D    WB1    WLEN   WM1    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG1E    WM1    P1     WN1    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG1F    WN1    Q0     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW1P    WL1    WB1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW1N    WL1    WB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL2, sized as WL0
XMG2A    WB2    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG2B    WB2    P2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG2C    WB2    Q0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG2D    WB2    WLEN   WM2    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG2E    WM2    P2     WN2    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG2F    WN2    Q0     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW2P    WL2    WB2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW2N    WL2    WB2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL3, sized as WL0
XMG3A    WB3    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG3B    WB3    P3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG3C    WB3    Q0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG3D    WB3    WLEN   WM3    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG3E    WM3    P3     WN3    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG3F    WN3    Q0     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW3P    WL3    WB3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW3N    WL3    WB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL4, sized as WL0
XMG4A    WB4    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG4B    WB4    P0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG4C    WB4    Q1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG4D    WB4    WLEN   WM4    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG4E    WM4    P0     WN4    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG4F    WN4    Q1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW4P    WL4    WB4    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW4N    WL4    WB4    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL5, sized as WL0
XMG5A    WB5    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG5B    WB5    P1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG5C    WB5    Q1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG5D    WB5    WLEN   WM5    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG5E    WM5    P1     WN5    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG5F    WN5    Q1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW5P    WL5    WB5    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW5N    WL5    WB5    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL6, sized as WL0
XMG6A    WB6    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG6B    WB6    P2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG6C    WB6    Q1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG6D    WB6    WLEN   WM6    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG6E    WM6    P2     WN6    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG6F    WN6    Q1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW6P    WL6    WB6    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW6N    WL6    WB6    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL7, sized as WL0
XMG7A    WB7    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG7B    WB7    P3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG7C    WB7    Q1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG7D    WB7    WLEN   WM7    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG7E    WM7    P3     WN7    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG7F    WN7    Q1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW7P    WL7    WB7    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW7N    WL7    WB7    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL8, sized as WL0
XMG8A    WB8    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG8B    WB8    P0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG8C    WB8    Q2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG8D    WB8    WLEN   WM8    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG8E    WM8    P0     WN8    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG8F    WN8    Q2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW8P    WL8    WB8    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW8N    WL8    WB8    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL9, sized as WL0
XMG9A    WB9    WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG9B    WB9    P1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG9C    WB9    Q2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG9D    WB9    WLEN   WM9    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG9E    WM9    P1     WN9    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG9F    WN9    Q2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW9P    WL9    WB9    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW9N    WL9    WB9    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL10, sized as WL0
XMG10A   WB10   WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG10B   WB10   P2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG10C   WB10   Q2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG10D   WB10   WLEN   WM10   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG10E   WM10   P2     WN10   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG10F   WN10   Q2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW10P   WL10   WB10   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW10N   WL10   WB10   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL11, sized as WL0
XMG11A   WB11   WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG11B   WB11   P3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG11C   WB11   Q2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG11D   WB11   WLEN   WM11   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG11E   WM11   P3     WN11   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG11F   WN11   Q2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW11P   WL11   WB11   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW11N   WL11   WB11   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL12, sized as WL0
XMG12A   WB12   WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG12B   WB12   P0     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG12C   WB12   Q3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG12D   WB12   WLEN   WM12   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG12E   WM12   P0     WN12   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG12F   WN12   Q3     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW12P   WL12   WB12   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW12N   WL12   WB12   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL13, sized as WL0
XMG13A   WB13   WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG13B   WB13   P1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG13C   WB13   Q3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG13D   WB13   WLEN   WM13   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG13E   WM13   P1     WN13   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG13F   WN13   Q3     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW13P   WL13   WB13   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW13N   WL13   WB13   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL14, sized as WL0
XMG14A   WB14   WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG14B   WB14   P2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG14C   WB14   Q3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG14D   WB14   WLEN   WM14   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG14E   WM14   P2     WN14   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG14F   WN14   Q3     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW14P   WL14   WB14   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW14N   WL14   WB14   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* WL15, sized as WL0
XMG15A   WB15   WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG15B   WB15   P3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG15C   WB15   Q3     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
XMG15D   WB15   WLEN   WM15   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG15E   WM15   P3     WN15   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMG15F   WN15   Q3     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMW15P   WL15   WB15   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMW15N   WL15   WB15   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends hakpuf_decoder

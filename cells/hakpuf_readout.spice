* ---------------------------------------------------------------------------
* hakpuf_readout.spice    read phases, bitline sense and output latches
* ---------------------------------------------------------------------------

.subckt hakpuf_readout VDD VSS CLK REN RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7
+ RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WLEN DOUT0 DOUT1 DOUT2 DOUT3
+ DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14
+ DOUT15

* ---------------------------------------------------------------------------
* Phase generator
* ---------------------------------------------------------------------------

* Input buffers
XMPCK1   CLKB    CLK     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ small load on the clock tree
XMNCK1   CLKB    CLK     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ half the pull-up, balanced edges
XMPCK2   CLKI    CLKB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ LE and PCHB gates and the chain
XMNCK2   CLKI    CLKB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPRN1   RENB    REN     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ small load on REN
XMNRN1   RENB    REN     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Clock delay chain
* Each half sets one phase gap. Long channels keep the gap above 0.3 ns at
* ff without a long string of stages.
XMPD0    D1A     CLKI    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ four stages give 0.46 ns at ff
XMND0    D1A     CLKI    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
XMPD1    D1B     D1A     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMND1    D1B     D1A     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD2    D1C     D1B     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMND2    D1C     D1B     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD3    CLKD1   D1C     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMND3    CLKD1   D1C     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD4    D2A     CLKD1   VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMND4    D2A     CLKD1   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD5    D2B     D2A     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMND5    D2B     D2A     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD6    D2C     D2B     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMND6    D2C     D2B     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD7    CLKD2   D2C     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMND7    CLKD2   D2C     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* REN hold delay
* REN falls half a nanosecond after the last rising edge, before CLKD2 has
* turned precharge on. RENB would then start precharge under a raised word
* line, so the precharge path sees REN only after this delay.
XMPRD0   RD1     RENB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ L=1, the chain outlasts CLKD2
XMNRD0   RD1     RENB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPRD1   RD2     RD1     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNRD1   RD2     RD1     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPRD2   RD3     RD2     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNRD2   RD3     RD2     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPRD3   RENBD   RD3     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNRD3   RENBD   RD3     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* LE, CLK low and REN, closes first
XMLA     LEM     CLKI    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ NOR pull-up, two in series
XMLB     LEN     RENB    LEM     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMLC     LEN     CLKI    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ NOR pull-down, fast fall
XMLD     LEN     RENB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPL1    LEB     LEN     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 16 latch gates and LE driver
XMNL1    LEB     LEN     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPL2    LE      LEB     VDD     VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3   ps=7.3  $ 32 latch gates and 20 fF wire
XMNL2    LE      LEB     VSS     VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* PCHB, not (CLK and CLKD2) and REN, falls last and rises first
XMAA     PCHN    CLKI    PAM     VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ AOI21 pull-up, two deep
XMAB     PCHN    CLKD2   PAM     VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMAC     PAM     RENBD   VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMAD     PCHN    CLKI    PAN     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ AOI21 pull-down, two in series
XMAE     PAN     CLKD2   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMAF     PCHN    RENBD   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ single device, minimum
XMPP1    PCHI    PCHN    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ stage ratio about 3
XMNP1    PCHI    PCHN    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPP2    PCHB    PCHI    VDD     VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 16 precharge gates and 20 fF wire
XMNP2    PCHB    PCHI    VSS     VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* WLEN, PCHB high and CLKD1 low
* WLEN senses PCHB itself, so a word line never rises into precharge.
XMPW0    PCHS    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ one NOR input
XMNW0    PCHS    PCHB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMWA     WLM     CLKD1   VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ NOR pull-up, two in series
XMWB     WLN     PCHS    WLM     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMWC     WLN     CLKD1   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ NOR pull-down, fast fall
XMWD     WLN     PCHS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPW1    WLI     WLN     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ stage ratio about 3
XMNW1    WLI     WLN     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPW2    WLEN    WLI     VDD     VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 16 NAND3 gates and 20 fF wire
XMNW2    WLEN    WLI     VSS     VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* Phase wires across 16 columns, estimate
CPCHB    PCHB    VSS  20f
CLE      LE      VSS  20f
CLEB     LEB     VSS  20f
CWLEN    WLEN    VSS  20f

* ---------------------------------------------------------------------------
* Columns
* ---------------------------------------------------------------------------

* The sense inverter trips at about 0.56 VDD at tt (0.47 at ss, 0.65 at ff).
* A plain inverter of pfet_01v8 cannot reach 0.7 VDD, since its pull-up is
* near threshold there, and the read needs no more than this.

* column 0
XMPC0    RBL0    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 25 fF bitline, ample margin at ss
XMPK0    RBL0    SO0     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ half-keeper, weak against one read stack
XMPS0    SO0     RBL0    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ wide pull-up raises the trip point
XMNS0    SO0     RBL0    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long pull-down raises the trip point
XMTN0    LD0     LE      SO0     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ latch pass gate, minimum
XMTP0    LD0     LEB     SO0     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP0    LB0     LD0     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ latch inverter, drives the output stage
XMLN0    LB0     LD0     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP0    FP0     LB0     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ clocked feedback, off while open
XMFQ0    LD0     LE      FP0     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR0    LD0     LEB     FN0     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN0    FN0     LB0     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP0    DOUT0   LB0     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 10 fF flip-flop input and wire
XMON0    DOUT0   LB0     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 1, sized as column 0
XMPC1    RBL1    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK1    RBL1    SO1     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS1    SO1     RBL1    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS1    SO1     RBL1    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN1    LD1     LE      SO1     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP1    LD1     LEB     SO1     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP1    LB1     LD1     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN1    LB1     LD1     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP1    FP1     LB1     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ1    LD1     LE      FP1     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR1    LD1     LEB     FN1     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN1    FN1     LB1     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP1    DOUT1   LB1     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON1    DOUT1   LB1     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 2, sized as column 0
XMPC2    RBL2    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK2    RBL2    SO2     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS2    SO2     RBL2    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS2    SO2     RBL2    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN2    LD2     LE      SO2     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP2    LD2     LEB     SO2     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP2    LB2     LD2     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN2    LB2     LD2     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP2    FP2     LB2     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ2    LD2     LE      FP2     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR2    LD2     LEB     FN2     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN2    FN2     LB2     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP2    DOUT2   LB2     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON2    DOUT2   LB2     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 3, sized as column 0
XMPC3    RBL3    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK3    RBL3    SO3     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS3    SO3     RBL3    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS3    SO3     RBL3    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN3    LD3     LE      SO3     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP3    LD3     LEB     SO3     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP3    LB3     LD3     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN3    LB3     LD3     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP3    FP3     LB3     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ3    LD3     LE      FP3     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR3    LD3     LEB     FN3     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN3    FN3     LB3     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP3    DOUT3   LB3     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON3    DOUT3   LB3     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 4, sized as column 0
XMPC4    RBL4    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK4    RBL4    SO4     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS4    SO4     RBL4    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS4    SO4     RBL4    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN4    LD4     LE      SO4     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP4    LD4     LEB     SO4     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP4    LB4     LD4     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN4    LB4     LD4     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP4    FP4     LB4     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ4    LD4     LE      FP4     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR4    LD4     LEB     FN4     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN4    FN4     LB4     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP4    DOUT4   LB4     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON4    DOUT4   LB4     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 5, sized as column 0
XMPC5    RBL5    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK5    RBL5    SO5     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS5    SO5     RBL5    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS5    SO5     RBL5    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN5    LD5     LE      SO5     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP5    LD5     LEB     SO5     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP5    LB5     LD5     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN5    LB5     LD5     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP5    FP5     LB5     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ5    LD5     LE      FP5     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR5    LD5     LEB     FN5     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN5    FN5     LB5     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP5    DOUT5   LB5     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON5    DOUT5   LB5     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 6, sized as column 0
XMPC6    RBL6    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK6    RBL6    SO6     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS6    SO6     RBL6    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS6    SO6     RBL6    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN6    LD6     LE      SO6     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP6    LD6     LEB     SO6     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP6    LB6     LD6     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN6    LB6     LD6     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP6    FP6     LB6     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ6    LD6     LE      FP6     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR6    LD6     LEB     FN6     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN6    FN6     LB6     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP6    DOUT6   LB6     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON6    DOUT6   LB6     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 7, sized as column 0
XMPC7    RBL7    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK7    RBL7    SO7     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS7    SO7     RBL7    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS7    SO7     RBL7    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN7    LD7     LE      SO7     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP7    LD7     LEB     SO7     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP7    LB7     LD7     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN7    LB7     LD7     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP7    FP7     LB7     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ7    LD7     LE      FP7     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR7    LD7     LEB     FN7     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN7    FN7     LB7     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP7    DOUT7   LB7     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON7    DOUT7   LB7     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 8, sized as column 0
XMPC8    RBL8    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK8    RBL8    SO8     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS8    SO8     RBL8    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS8    SO8     RBL8    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN8    LD8     LE      SO8     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP8    LD8     LEB     SO8     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP8    LB8     LD8     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN8    LB8     LD8     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP8    FP8     LB8     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ8    LD8     LE      FP8     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR8    LD8     LEB     FN8     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN8    FN8     LB8     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP8    DOUT8   LB8     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON8    DOUT8   LB8     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 9, sized as column 0
XMPC9    RBL9    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK9    RBL9    SO9     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS9    SO9     RBL9    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS9    SO9     RBL9    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN9    LD9     LE      SO9     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP9    LD9     LEB     SO9     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP9    LB9     LD9     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN9    LB9     LD9     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP9    FP9     LB9     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ9    LD9     LE      FP9     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR9    LD9     LEB     FN9     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN9    FN9     LB9     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP9    DOUT9   LB9     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON9    DOUT9   LB9     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 10, sized as column 0
XMPC10   RBL10   PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK10   RBL10   SO10    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS10   SO10    RBL10   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS10   SO10    RBL10   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN10   LD10    LE      SO10    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP10   LD10    LEB     SO10    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP10   LB10    LD10    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN10   LB10    LD10    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP10   FP10    LB10    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ10   LD10    LE      FP10    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR10   LD10    LEB     FN10    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN10   FN10    LB10    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP10   DOUT10  LB10    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON10   DOUT10  LB10    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 11, sized as column 0
XMPC11   RBL11   PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK11   RBL11   SO11    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS11   SO11    RBL11   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS11   SO11    RBL11   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN11   LD11    LE      SO11    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP11   LD11    LEB     SO11    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP11   LB11    LD11    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN11   LB11    LD11    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP11   FP11    LB11    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ11   LD11    LE      FP11    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR11   LD11    LEB     FN11    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN11   FN11    LB11    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP11   DOUT11  LB11    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON11   DOUT11  LB11    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 12, sized as column 0
XMPC12   RBL12   PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK12   RBL12   SO12    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS12   SO12    RBL12   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS12   SO12    RBL12   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN12   LD12    LE      SO12    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP12   LD12    LEB     SO12    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP12   LB12    LD12    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN12   LB12    LD12    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP12   FP12    LB12    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ12   LD12    LE      FP12    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR12   LD12    LEB     FN12    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN12   FN12    LB12    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP12   DOUT12  LB12    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON12   DOUT12  LB12    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 13, sized as column 0
XMPC13   RBL13   PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK13   RBL13   SO13    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS13   SO13    RBL13   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS13   SO13    RBL13   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN13   LD13    LE      SO13    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP13   LD13    LEB     SO13    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP13   LB13    LD13    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN13   LB13    LD13    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP13   FP13    LB13    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ13   LD13    LE      FP13    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR13   LD13    LEB     FN13    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN13   FN13    LB13    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP13   DOUT13  LB13    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON13   DOUT13  LB13    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 14, sized as column 0
XMPC14   RBL14   PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK14   RBL14   SO14    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS14   SO14    RBL14   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS14   SO14    RBL14   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN14   LD14    LE      SO14    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP14   LD14    LEB     SO14    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP14   LB14    LD14    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN14   LB14    LD14    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP14   FP14    LB14    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ14   LD14    LE      FP14    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR14   LD14    LEB     FN14    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN14   FN14    LB14    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP14   DOUT14  LB14    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON14   DOUT14  LB14    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* column 15, sized as column 0
XMPC15   RBL15   PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPK15   RBL15   SO15    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPS15   SO15    RBL15   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNS15   SO15    RBL15   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTN15   LD15    LE      SO15    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTP15   LD15    LEB     SO15    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLP15   LB15    LD15    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLN15   LB15    LD15    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP15   FP15    LB15    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFQ15   LD15    LE      FP15    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFR15   LD15    LEB     FN15    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFN15   FN15    LB15    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOP15   DOUT15  LB15    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMON15   DOUT15  LB15    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

.ends hakpuf_readout

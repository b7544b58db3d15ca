* ---------------------------------------------------------------------------
* hakpuf_readout.spice    read phases, bitline sense and output latches
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Delay stages
* ---------------------------------------------------------------------------

* Each half of the clock chain sets one phase gap. Long channels keep the gap
* above 0.3 ns at ff without a long string of stages.
.subckt hakpuf_readout_delay VDD VSS IN OUT
XMP      OUT     IN      VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ four stages give 0.46 ns at ff
XMN      OUT     IN      VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
.ends hakpuf_readout_delay

.subckt hakpuf_readout_hold VDD VSS IN OUT
XMP      OUT     IN      VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ L=1, four stages outlast CLKD2
XMN      OUT     IN      VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ L=1, four stages outlast CLKD2
.ends hakpuf_readout_hold

* ---------------------------------------------------------------------------
* Column
* ---------------------------------------------------------------------------

* The sense inverter trips at about 0.71 VDD at tt (0.62 at ss, 0.77 at ff).
* Its pull-up is a low-threshold PMOS, because a pfet_01v8 is near threshold
* at 0.7 VDD, and its pull-down is two long NMOS in series.
.subckt hakpuf_readout_column VDD VSS RBL PCHB LE LEB DOUT

* Precharge, half-keeper and sense
XMPC     RBL     PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 25 fF bitline, ample margin at ss
XMPK     RBL     SO      VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ half-keeper, weak against one read stack
XMPS     SO      RBL     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ shortest LVT length, W sets 0.71 VDD
XMNS1    SO      RBL     SN      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ two L=1 in series halve the pull-down
XMNS2    SN      RBL     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ two L=1 in series halve the pull-down

* Latch
XMTN     LD      LE      SO      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ pass gate, minimum
XMTP     LD      LEB     SO      VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ pass gate, minimum
XMLP     LB      LD      VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ drives the feedback and output stage
XMLN     LB      LD      VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ half the pull-up
XMFP     FP      LB      VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ clocked feedback, off while open
XMFQ     LD      LE      FP      VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ clocked feedback, off while open
XMFR     LD      LEB     FN      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ clocked feedback, off while open
XMFN     FN      LB      VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ clocked feedback, off while open

* Output buffer
XMOP     DOUT    LB      VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 10 fF flip-flop input and wire
XMON     DOUT    LB      VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ half the pull-up

.ends hakpuf_readout_column

* ---------------------------------------------------------------------------
* Readout
* ---------------------------------------------------------------------------

.subckt hakpuf_readout VDD VSS CLK REN
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WLEN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15

* REN buffer
XMPRN1   RENB    REN     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ small load on REN
XMNRN1   RENB    REN     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ half the pull-up

* Clock gate, CLKB from CLK low and REN
* REN changes only while CLK is high, where CLKB is low whatever REN, so
* the gate never cuts a clock pulse. With REN low, CLKI and the chain rest
* high, which holds PCHB and WLEN low and leaves nothing to toggle.
XMCA     CKM     RENB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ NOR pull-up, two in series
XMCB     CLKB    CLK     CKM     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ two in series, CLK next to the output
XMCC     CLKB    CLK     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small load on the clock tree
XMCD     CLKB    RENB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds CLKB low while idle, minimum
XMPCK    CLKI    CLKB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ LE and PCHB gates and the chain
XMNCK    CLKI    CLKB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ half the pull-up

* Clock delay chain, CLKD1 after four stages and CLKD2 after eight
xdelay0  VDD VSS CLKI  D1A   hakpuf_readout_delay
xdelay1  VDD VSS D1A   D1B   hakpuf_readout_delay
xdelay2  VDD VSS D1B   D1C   hakpuf_readout_delay
xdelay3  VDD VSS D1C   CLKD1 hakpuf_readout_delay
xdelay4  VDD VSS CLKD1 D2A   hakpuf_readout_delay
xdelay5  VDD VSS D2A   D2B   hakpuf_readout_delay
xdelay6  VDD VSS D2B   D2C   hakpuf_readout_delay
xdelay7  VDD VSS D2C   CLKD2 hakpuf_readout_delay

* REN hold delay
* REN falls half a nanosecond after the last rising edge, before CLKD2 has
* turned precharge on. RENB would then start precharge under a raised word
* line, so the precharge path sees REN only after this delay.
xhold0   VDD VSS RENB  RD1   hakpuf_readout_hold
xhold1   VDD VSS RD1   RD2   hakpuf_readout_hold
xhold2   VDD VSS RD2   RD3   hakpuf_readout_hold
xhold3   VDD VSS RD3   RENBD hakpuf_readout_hold

* LE, CLK low and REN, closes first
XMLA     LEM     CLKI    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ NOR pull-up, two in series
XMLB     LEN     RENB    LEM     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ NOR pull-up, two in series
XMLC     LEN     CLKI    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ NOR pull-down, fast fall
XMLD     LEN     RENB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ NOR pull-down, fast fall
XMPL1    LEB     LEN     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 16 latch gates and LE driver
XMNL1    LEB     LEN     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ half the pull-up
XMPL2    LE      LEB     VDD     VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3   ps=7.3   $ 32 latch gates and 20 fF wire
XMNL2    LE      LEB     VSS     VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ half the pull-up

* PCHB, not (CLK and CLKD2) and REN, falls last and rises first
XMAA     PCHN    CLKI    PAM     VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ AOI21 pull-up, two deep
XMAB     PCHN    CLKD2   PAM     VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ AOI21 pull-up, two deep
XMAC     PAM     RENBD   VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ AOI21 pull-up, two deep
XMAD     PCHN    CLKI    PAN     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ AOI21 pull-down, two in series
XMAE     PAN     CLKD2   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ AOI21 pull-down, two in series
XMAF     PCHN    RENBD   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ single device, minimum
XMPP1    PCHI    PCHN    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ stage ratio about 3
XMNP1    PCHI    PCHN    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ half the pull-up
XMPP2    PCHB    PCHI    VDD     VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 16 precharge gates and 20 fF wire
XMNP2    PCHB    PCHI    VSS     VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ half the pull-up

* WLEN, PCHB high and CLKD1 low
* WLEN senses PCHB itself, so a word line never rises into precharge.
XMPW0    PCHS    PCHB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ one NOR input
XMNW0    PCHS    PCHB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ half the pull-up
XMWA     WLM     CLKD1   VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ NOR pull-up, two in series
XMWB     WLN     PCHS    WLM     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ NOR pull-up, two in series
XMWC     WLN     CLKD1   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ NOR pull-down, fast fall
XMWD     WLN     PCHS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ NOR pull-down, fast fall
XMPW1    WLI     WLN     VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ stage ratio about 3
XMNW1    WLI     WLN     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ half the pull-up
XMPW2    WLEN    WLI     VDD     VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 16 NAND3 gates and 20 fF wire
XMNW2    WLEN    WLI     VSS     VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ half the pull-up

* Phase wires across 16 columns, estimate
CPCHB    PCHB    VSS  20f
CLE      LE      VSS  20f
CLEB     LEB     VSS  20f
CWLEN    WLEN    VSS  20f

* Columns
xcolumn0  VDD VSS RBL0  PCHB LE LEB DOUT0  hakpuf_readout_column
xcolumn1  VDD VSS RBL1  PCHB LE LEB DOUT1  hakpuf_readout_column
xcolumn2  VDD VSS RBL2  PCHB LE LEB DOUT2  hakpuf_readout_column
xcolumn3  VDD VSS RBL3  PCHB LE LEB DOUT3  hakpuf_readout_column
xcolumn4  VDD VSS RBL4  PCHB LE LEB DOUT4  hakpuf_readout_column
xcolumn5  VDD VSS RBL5  PCHB LE LEB DOUT5  hakpuf_readout_column
xcolumn6  VDD VSS RBL6  PCHB LE LEB DOUT6  hakpuf_readout_column
xcolumn7  VDD VSS RBL7  PCHB LE LEB DOUT7  hakpuf_readout_column
xcolumn8  VDD VSS RBL8  PCHB LE LEB DOUT8  hakpuf_readout_column
xcolumn9  VDD VSS RBL9  PCHB LE LEB DOUT9  hakpuf_readout_column
xcolumn10 VDD VSS RBL10 PCHB LE LEB DOUT10 hakpuf_readout_column
xcolumn11 VDD VSS RBL11 PCHB LE LEB DOUT11 hakpuf_readout_column
xcolumn12 VDD VSS RBL12 PCHB LE LEB DOUT12 hakpuf_readout_column
xcolumn13 VDD VSS RBL13 PCHB LE LEB DOUT13 hakpuf_readout_column
xcolumn14 VDD VSS RBL14 PCHB LE LEB DOUT14 hakpuf_readout_column
xcolumn15 VDD VSS RBL15 PCHB LE LEB DOUT15 hakpuf_readout_column

.ends hakpuf_readout

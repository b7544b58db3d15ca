* ---------------------------------------------------------------------------
* hakpuf_decoder.spice    static 4-to-16 word-line decoder
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Address hold buffer
* ---------------------------------------------------------------------------

* A is launched half a nanosecond after the rising edge, while WLEN is still
* high. The long-channel pair holds the old address until WLEN has fallen, so
* that no other word line pulses at the edge. It tracks the phase chain of the
* readout over corners.

.subckt hakpuf_decoder_address VDD VSS A AT AB
XMPI     AN     A      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ small load on the sequencer
XMNI     AN     A      VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
XMPH     AH     AN     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ hold delay, 1.3 ns with the pair at tt
XMNH     AH     AN     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ hold delay, minimum width
XMPG     AB     AH     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=1    nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ hold delay, wider for two loads
XMNG     AB     AH     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ hold delay, minimum width
XMPT     AT     AB     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two NAND2 inputs
XMNT     AT     AB     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
.ends hakpuf_decoder_address

* ---------------------------------------------------------------------------
* Predecoder gate, NAND2 and inverter
* ---------------------------------------------------------------------------

.subckt hakpuf_decoder_predecode VDD VSS A B Y
XMA      YB     A      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ NAND2 pull-up, matches the series pair
XMB      YB     B      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ NAND2 pull-up, matches the series pair
XMC      YB     A      M      VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series, balanced edges
XMD      M      B      VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series, balanced edges
XME      Y      YB     VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ four NAND3 inputs and wire
XMF      Y      YB     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ half the pull-up
.ends hakpuf_decoder_predecode

* ---------------------------------------------------------------------------
* Word-line gate and driver
* ---------------------------------------------------------------------------

* A word line carries 16 MR2 gates (about 16 fF) and the core's 12.5 fF of
* wire. WLEN is the input nearest the output, since it arrives last.

.subckt hakpuf_decoder_word VDD VSS WLEN P Q WL
XMGA     WB     WLEN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84  $ NAND3 pull-up, one of three
XMGB     WB     P      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84  $ NAND3 pull-up, one of three
XMGC     WB     Q      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84  ps=1.84  $ NAND3 pull-up, one of three
XMGD     WB     WLEN   WM     VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ NAND3 pull-down, three in series
XMGE     WM     P      WN     VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ NAND3 pull-down, three in series
XMGF     WN     Q      VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ NAND3 pull-down, three in series
XMWP     WL     WB     VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 30 fF word line in about 0.2 ns
XMWN     WL     WB     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ fall only has to beat precharge
.ends hakpuf_decoder_word

* ---------------------------------------------------------------------------
* Decoder
* ---------------------------------------------------------------------------

.subckt hakpuf_decoder VDD VSS A0 A1 A2 A3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15

* Address bits
xaddress0 VDD VSS A0 AT0 AB0 hakpuf_decoder_address
xaddress1 VDD VSS A1 AT1 AB1 hakpuf_decoder_address
xaddress2 VDD VSS A2 AT2 AB2 hakpuf_decoder_address
xaddress3 VDD VSS A3 AT3 AB3 hakpuf_decoder_address

* Predecoders, P from A1 A0 and Q from A3 A2
xp0       VDD VSS AB0 AB1 P0 hakpuf_decoder_predecode
xp1       VDD VSS AT0 AB1 P1 hakpuf_decoder_predecode
xp2       VDD VSS AB0 AT1 P2 hakpuf_decoder_predecode
xp3       VDD VSS AT0 AT1 P3 hakpuf_decoder_predecode
xq0       VDD VSS AB2 AB3 Q0 hakpuf_decoder_predecode
xq1       VDD VSS AT2 AB3 Q1 hakpuf_decoder_predecode
xq2       VDD VSS AB2 AT3 Q2 hakpuf_decoder_predecode
xq3       VDD VSS AT2 AT3 Q3 hakpuf_decoder_predecode

* Word lines
xword0    VDD VSS WLEN P0 Q0 WL0  hakpuf_decoder_word
xword1    VDD VSS WLEN P1 Q0 WL1  hakpuf_decoder_word
xword2    VDD VSS WLEN P2 Q0 WL2  hakpuf_decoder_word
xword3    VDD VSS WLEN P3 Q0 WL3  hakpuf_decoder_word
xword4    VDD VSS WLEN P0 Q1 WL4  hakpuf_decoder_word
xword5    VDD VSS WLEN P1 Q1 WL5  hakpuf_decoder_word
xword6    VDD VSS WLEN P2 Q1 WL6  hakpuf_decoder_word
xword7    VDD VSS WLEN P3 Q1 WL7  hakpuf_decoder_word
xword8    VDD VSS WLEN P0 Q2 WL8  hakpuf_decoder_word
xword9    VDD VSS WLEN P1 Q2 WL9  hakpuf_decoder_word
xword10   VDD VSS WLEN P2 Q2 WL10 hakpuf_decoder_word
xword11   VDD VSS WLEN P3 Q2 WL11 hakpuf_decoder_word
xword12   VDD VSS WLEN P0 Q3 WL12 hakpuf_decoder_word
xword13   VDD VSS WLEN P1 Q3 WL13 hakpuf_decoder_word
xword14   VDD VSS WLEN P2 Q3 WL14 hakpuf_decoder_word
xword15   VDD VSS WLEN P3 Q3 WL15 hakpuf_decoder_word

.ends hakpuf_decoder

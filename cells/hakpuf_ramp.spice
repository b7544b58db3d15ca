* ---------------------------------------------------------------------------
* hakpuf_ramp.spice    header gate ramp driver, HON and WAKE
* ---------------------------------------------------------------------------

.subckt hakpuf_ramp VDD VSS PWR HG VPUF DIS CLR WAKE

* ---------------------------------------------------------------------------
* PWR buffers
* ---------------------------------------------------------------------------

XMPB1    PWRB    PWR     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one gate load on PWR
XMNB1    PWRB    PWR     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2    PWRT    PWRB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB2    PWRT    PWRB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Ramp sink
* ---------------------------------------------------------------------------

* Reference branch, enabled by PWR
XMPE     REFT    PWRB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch, 10 mV drop
XRREF    REFT    BIAS    VSS          sky130_fd_pr__res_high_po w=0.35 l=540                                             $ 500 kohm, 2.2 uA at tt
XMNR1    BIAS    BIAS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=2    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ diode, three units
XMNR2    BIAS    BIAS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=2    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNR3    BIAS    BIAS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=2    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNC     BIAS    PWRB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the sink off when idle

* Sink, one unit for IR = 0.75 uA into CM = 0.5 pF
XMNS     HG      BIAS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=2    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ one unit, a third of the reference

* Miller capacitor
XCM      HG      VPUF                 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65                                        $ 0.5 pF, least coupling at turn-off

* ---------------------------------------------------------------------------
* HG pull-down and pull-up
* ---------------------------------------------------------------------------

* Pull-down enable, PWR and not HON
XMPN1    NORM    PWRB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN2    PDN     HON     NORM    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN1    PDN     PWRB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2    PDN     HON     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMPD     HG      PDN     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 20 ns to the threshold

* Pull-up gate, low while PWR is low and CLR is high. CLR must lead HG at
* turn-off: the header's on-resistance cannot hold VPUF against CM within a
* nanosecond, so MND and the clamps, which pull the rail down through the
* keepers of every high node, have to be on before HG moves. The weak NMOS
* stack puts the NAND's trip near 0.7 VDD; two inverters after it give the
* pull-up's wide gate a full, sharp edge.
XMGP1    PUGN    PWRB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGP2    PUGN    CLR     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGN1    PUGN    PWRB    GATM    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ skewed high
XMGN2    GATM    CLR     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP3    PUGB    PUGN    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the NAND
XMGN3    PUGB    PUGN    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP4    PUG     PUGB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGN4    PUG     PUGB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=2 ad=0.29   as=0.58   pd=2.58 ps=5.16   $ about 40 fF of XMPU gate in 0.1 ns

* At turn-off VPUF falls under MND while HG rises, and CM draws the
* pull-up's current: W = 8 left HG at 90 % 5.8 to 6.0 ns after PWR at ss.
XMPU     HG      PUG     VDD     VDD  sky130_fd_pr__pfet_01v8 W=16   L=0.15 nf=4 ad=3.48   as=5.8    pd=24.87 ps=41.45 $ HG at 90 % within 3.8 ns at ss against CM
* Follower onto HG while PWR is low. MND pulls VPUF down as soon as DIS passes
* its threshold, before the gated pull-up acts, and CM carries that fall onto
* HG, which went to -0.77 V at tt. The pair lifts HG on the same edge of DIS.
XMFA     FOL     PWRB    VDD     VSS  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=2 ad=1.16   as=2.32   pd=9.16 ps=18.32  $ off through the ramp
XMFB     FOL     DIS     HG      VSS  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=2 ad=1.16   as=2.32   pd=9.16 ps=18.32  $ HG within 0.1 V of VSS at turn-off

* ---------------------------------------------------------------------------
* HON detector and latch
* ---------------------------------------------------------------------------

* Detector trips below the Miller plateau, so the header already conducts when
* MND lets go; a trip above it lets HG fall on and kick VPUF below ground.
XMDP     DET     HG      VDD     VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ header length, an eighth of its width
XMDN     DET     BIAS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=2    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ two units, trip near 12 uA of header current
XMDM     DET     BIAS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=2    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMDH     DET     PWRB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ outweighs the detector while PWR is low

* HONB = not (DET or (PWR and HON))
XMLP1    LATP    DET     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLP2    HONB    PWRT    LATP    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLP3    HONB    HON     LATP    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLN1    HONB    DET     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN2    HONB    PWRT    LATN    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN3    LATN    HON     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMHP     HON     HONB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ drives the DIS inverter
XMHN     HON     HONB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* DIS driver. XCD stands in for the clamp gates that DIS no longer drives,
* so that DIS keeps its slow fall and stays stiff against MND's drain.
XMSP     DIS     HON     VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=2 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ 1.4 pF in about 1 ns
XMSN     DIS     HON     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow fall, MND lets go as the header takes over
XCD      DIS     VSS                  sky130_fd_pr__cap_mim_m3_1 w=26 l=26                                             $ 1.4 pF, sets the fall

* ---------------------------------------------------------------------------
* Clamp driver
* ---------------------------------------------------------------------------

* CLR = DIS and not PWR. The storage and read-node clamps let go as PWR rises,
* while MND still holds VPUF at ground, so no cell can start to decide against
* a clamp that is still letting go. CLR falls over about 20 ns, so that the
* clamps let go quasi-statically and a 1 ns time step resolves the edge. At
* turn-off CLR follows DIS up.
XMCP1    CLRN    PWRB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCP2    CLRN    DIS     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN1    CLRN    PWRB    CLRM    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN2    CLRM    DIS     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCP3    CLRP    CLRN    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the NAND
XMCN3    CLRP    CLRN    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP4    CLRB    CLRP    VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58   $ taper to the clamp driver
XMCN4    CLRB    CLRP    VSS     VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=2 ad=0.29   as=0.58   pd=2.58 ps=5.16
XMCP5    CLR     CLRB    VDD     VDD  sky130_fd_pr__pfet_01v8 W=16   L=0.15 nf=4 ad=3.48   as=5.8    pd=24.87 ps=41.45 $ 1.1 pF of clamp gates in about 0.5 ns
XMCN5    CLR     CLRB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ 1.1 pF down over about 20 ns

* ---------------------------------------------------------------------------
* WAKE replica
* ---------------------------------------------------------------------------

XMWR     REP     HG      VPUF    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ header copy, an eighth of its width
XMWE     REP     HON     WLOAD   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ load enable
XMWL     WLOAD   BIAS    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long load, 0.3 uA
XMWC     REP     DIS     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears REP between power-ups

XMWP1    WAKEB   REP     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWN1    WAKEB   REP     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWP2    WAKE    WAKEB   VDD     VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ output to the sequencer
XMWN2    WAKE    WAKEB   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Neutralisation of the CLR coupling. The drawn core couples about 70 fF
* from its clamp line into VPUF (67.4 fF in Magic's extraction), which
* lifted VPUF up to 60 mV above VDD at turn-off (fs). NEUT falls a stage
* before CLR rises and draws about the same charge back through a capacitor
* of about the same size; at turn-on it rises while MND holds VPUF.
XMTP     NEUT    CLRP    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 72 fF in about 0.3 ns
XMTN     NEUT    CLRP    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN      NEUT    VPUF                 sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                               $ 72 fF, near the extracted CLR to VPUF coupling

* Estimated wire loads
CWHG     HG      VSS  20f   $ wire load, HG across the header
CWDIS    DIS     VSS  10f   $ wire load, DIS to the core edge
CWCLR    CLR     VSS  10f   $ wire load, CLR to the core edge
CWWAKE   WAKE    VSS  10f   $ wire load, WAKE to the macro edge

.ends hakpuf_ramp

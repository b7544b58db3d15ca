* ---------------------------------------------------------------------------
* die.spice    ramp and core with idle word lines and bitlines
* ---------------------------------------------------------------------------

* Word lines held low as by an idle decoder, bitlines held high through the
* on-resistance of an idle precharge PMOS.
.subckt bench_die VDD VSS PWR
xramp VDD VSS PWR HG VPUF DIS WAKE hakpuf_ramp
xcore VDD VSS VPUF HG DIS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ hakpuf_core

* Precharge stand-ins
RP0  RBL0  VDD 2k
RP1  RBL1  VDD 2k
RP2  RBL2  VDD 2k
RP3  RBL3  VDD 2k
RP4  RBL4  VDD 2k
RP5  RBL5  VDD 2k
RP6  RBL6  VDD 2k
RP7  RBL7  VDD 2k
RP8  RBL8  VDD 2k
RP9  RBL9  VDD 2k
RP10 RBL10 VDD 2k
RP11 RBL11 VDD 2k
RP12 RBL12 VDD 2k
RP13 RBL13 VDD 2k
RP14 RBL14 VDD 2k
RP15 RBL15 VDD 2k

* Sequencer input load on WAKE
CWAKE WAKE VSS 5f
.ends bench_die

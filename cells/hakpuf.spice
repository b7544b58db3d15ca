* ---------------------------------------------------------------------------
* hakpuf.spice    macro top, blocks connected
* ---------------------------------------------------------------------------

.subckt hakpuf VDD VSS CLK PWR REN A0 A1 A2 A3 WAKE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15

* Rail
xramp VDD VSS PWR HG VPUF DIS CLR WAKE hakpuf_ramp

* Array
xcore VDD VSS VPUF HG DIS CLR
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ hakpuf_core

* Word select
xdec VDD VSS A0 A1 A2 A3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ hakpuf_decoder

* Bitline sensing
xread VDD VSS CLK REN
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WLEN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ hakpuf_readout

.ends hakpuf

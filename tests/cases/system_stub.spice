* ---------------------------------------------------------------------------
* system_stub.spice    behavioural blocks for the system deck's plumbing test
* ---------------------------------------------------------------------------

* Cell (row, column) holds bit (column mod 4) of its row number, except cell
* (5, 7), whose dump disagrees with what the stub reads out.

* Rail
.subckt hakpuf_ramp VDD VSS PWR HG VPUF DIS CLR WAKE
RW   PWR n 1MEG
CW   n VSS 1.2p
BW   WAKE VSS V = v(n) > 0.63 * v(VDD) ? v(VDD) : 0
RHG  HG VSS 1k
RPUF VPUF VSS 1k
RDIS DIS VSS 1k
RCLR CLR VSS 1k
.ends

* Array
.subckt hakpuf_core VDD VSS VPUF HG DIS CLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
VQ0_0 xr0c0_q VSS 0.0
VQB0_0 xr0c0_qb VSS 1.8
VQ0_1 xr0c1_q VSS 0.0
VQB0_1 xr0c1_qb VSS 1.8
VQ0_2 xr0c2_q VSS 0.0
VQB0_2 xr0c2_qb VSS 1.8
VQ0_3 xr0c3_q VSS 0.0
VQB0_3 xr0c3_qb VSS 1.8
VQ0_4 xr0c4_q VSS 0.0
VQB0_4 xr0c4_qb VSS 1.8
VQ0_5 xr0c5_q VSS 0.0
VQB0_5 xr0c5_qb VSS 1.8
VQ0_6 xr0c6_q VSS 0.0
VQB0_6 xr0c6_qb VSS 1.8
VQ0_7 xr0c7_q VSS 0.0
VQB0_7 xr0c7_qb VSS 1.8
VQ0_8 xr0c8_q VSS 0.0
VQB0_8 xr0c8_qb VSS 1.8
VQ0_9 xr0c9_q VSS 0.0
VQB0_9 xr0c9_qb VSS 1.8
VQ0_10 xr0c10_q VSS 0.0
VQB0_10 xr0c10_qb VSS 1.8
VQ0_11 xr0c11_q VSS 0.0
VQB0_11 xr0c11_qb VSS 1.8
VQ0_12 xr0c12_q VSS 0.0
VQB0_12 xr0c12_qb VSS 1.8
VQ0_13 xr0c13_q VSS 0.0
VQB0_13 xr0c13_qb VSS 1.8
VQ0_14 xr0c14_q VSS 0.0
VQB0_14 xr0c14_qb VSS 1.8
VQ0_15 xr0c15_q VSS 0.0
VQB0_15 xr0c15_qb VSS 1.8
VQ1_0 xr1c0_q VSS 1.8
VQB1_0 xr1c0_qb VSS 0.0
VQ1_1 xr1c1_q VSS 0.0
VQB1_1 xr1c1_qb VSS 1.8
VQ1_2 xr1c2_q VSS 0.0
VQB1_2 xr1c2_qb VSS 1.8
VQ1_3 xr1c3_q VSS 0.0
VQB1_3 xr1c3_qb VSS 1.8
VQ1_4 xr1c4_q VSS 1.8
VQB1_4 xr1c4_qb VSS 0.0
VQ1_5 xr1c5_q VSS 0.0
VQB1_5 xr1c5_qb VSS 1.8
VQ1_6 xr1c6_q VSS 0.0
VQB1_6 xr1c6_qb VSS 1.8
VQ1_7 xr1c7_q VSS 0.0
VQB1_7 xr1c7_qb VSS 1.8
VQ1_8 xr1c8_q VSS 1.8
VQB1_8 xr1c8_qb VSS 0.0
VQ1_9 xr1c9_q VSS 0.0
VQB1_9 xr1c9_qb VSS 1.8
VQ1_10 xr1c10_q VSS 0.0
VQB1_10 xr1c10_qb VSS 1.8
VQ1_11 xr1c11_q VSS 0.0
VQB1_11 xr1c11_qb VSS 1.8
VQ1_12 xr1c12_q VSS 1.8
VQB1_12 xr1c12_qb VSS 0.0
VQ1_13 xr1c13_q VSS 0.0
VQB1_13 xr1c13_qb VSS 1.8
VQ1_14 xr1c14_q VSS 0.0
VQB1_14 xr1c14_qb VSS 1.8
VQ1_15 xr1c15_q VSS 0.0
VQB1_15 xr1c15_qb VSS 1.8
VQ2_0 xr2c0_q VSS 0.0
VQB2_0 xr2c0_qb VSS 1.8
VQ2_1 xr2c1_q VSS 1.8
VQB2_1 xr2c1_qb VSS 0.0
VQ2_2 xr2c2_q VSS 0.0
VQB2_2 xr2c2_qb VSS 1.8
VQ2_3 xr2c3_q VSS 0.0
VQB2_3 xr2c3_qb VSS 1.8
VQ2_4 xr2c4_q VSS 0.0
VQB2_4 xr2c4_qb VSS 1.8
VQ2_5 xr2c5_q VSS 1.8
VQB2_5 xr2c5_qb VSS 0.0
VQ2_6 xr2c6_q VSS 0.0
VQB2_6 xr2c6_qb VSS 1.8
VQ2_7 xr2c7_q VSS 0.0
VQB2_7 xr2c7_qb VSS 1.8
VQ2_8 xr2c8_q VSS 0.0
VQB2_8 xr2c8_qb VSS 1.8
VQ2_9 xr2c9_q VSS 1.8
VQB2_9 xr2c9_qb VSS 0.0
VQ2_10 xr2c10_q VSS 0.0
VQB2_10 xr2c10_qb VSS 1.8
VQ2_11 xr2c11_q VSS 0.0
VQB2_11 xr2c11_qb VSS 1.8
VQ2_12 xr2c12_q VSS 0.0
VQB2_12 xr2c12_qb VSS 1.8
VQ2_13 xr2c13_q VSS 1.8
VQB2_13 xr2c13_qb VSS 0.0
VQ2_14 xr2c14_q VSS 0.0
VQB2_14 xr2c14_qb VSS 1.8
VQ2_15 xr2c15_q VSS 0.0
VQB2_15 xr2c15_qb VSS 1.8
VQ3_0 xr3c0_q VSS 1.8
VQB3_0 xr3c0_qb VSS 0.0
VQ3_1 xr3c1_q VSS 1.8
VQB3_1 xr3c1_qb VSS 0.0
VQ3_2 xr3c2_q VSS 0.0
VQB3_2 xr3c2_qb VSS 1.8
VQ3_3 xr3c3_q VSS 0.0
VQB3_3 xr3c3_qb VSS 1.8
VQ3_4 xr3c4_q VSS 1.8
VQB3_4 xr3c4_qb VSS 0.0
VQ3_5 xr3c5_q VSS 1.8
VQB3_5 xr3c5_qb VSS 0.0
VQ3_6 xr3c6_q VSS 0.0
VQB3_6 xr3c6_qb VSS 1.8
VQ3_7 xr3c7_q VSS 0.0
VQB3_7 xr3c7_qb VSS 1.8
VQ3_8 xr3c8_q VSS 1.8
VQB3_8 xr3c8_qb VSS 0.0
VQ3_9 xr3c9_q VSS 1.8
VQB3_9 xr3c9_qb VSS 0.0
VQ3_10 xr3c10_q VSS 0.0
VQB3_10 xr3c10_qb VSS 1.8
VQ3_11 xr3c11_q VSS 0.0
VQB3_11 xr3c11_qb VSS 1.8
VQ3_12 xr3c12_q VSS 1.8
VQB3_12 xr3c12_qb VSS 0.0
VQ3_13 xr3c13_q VSS 1.8
VQB3_13 xr3c13_qb VSS 0.0
VQ3_14 xr3c14_q VSS 0.0
VQB3_14 xr3c14_qb VSS 1.8
VQ3_15 xr3c15_q VSS 0.0
VQB3_15 xr3c15_qb VSS 1.8
VQ4_0 xr4c0_q VSS 0.0
VQB4_0 xr4c0_qb VSS 1.8
VQ4_1 xr4c1_q VSS 0.0
VQB4_1 xr4c1_qb VSS 1.8
VQ4_2 xr4c2_q VSS 1.8
VQB4_2 xr4c2_qb VSS 0.0
VQ4_3 xr4c3_q VSS 0.0
VQB4_3 xr4c3_qb VSS 1.8
VQ4_4 xr4c4_q VSS 0.0
VQB4_4 xr4c4_qb VSS 1.8
VQ4_5 xr4c5_q VSS 0.0
VQB4_5 xr4c5_qb VSS 1.8
VQ4_6 xr4c6_q VSS 1.8
VQB4_6 xr4c6_qb VSS 0.0
VQ4_7 xr4c7_q VSS 0.0
VQB4_7 xr4c7_qb VSS 1.8
VQ4_8 xr4c8_q VSS 0.0
VQB4_8 xr4c8_qb VSS 1.8
VQ4_9 xr4c9_q VSS 0.0
VQB4_9 xr4c9_qb VSS 1.8
VQ4_10 xr4c10_q VSS 1.8
VQB4_10 xr4c10_qb VSS 0.0
VQ4_11 xr4c11_q VSS 0.0
VQB4_11 xr4c11_qb VSS 1.8
VQ4_12 xr4c12_q VSS 0.0
VQB4_12 xr4c12_qb VSS 1.8
VQ4_13 xr4c13_q VSS 0.0
VQB4_13 xr4c13_qb VSS 1.8
VQ4_14 xr4c14_q VSS 1.8
VQB4_14 xr4c14_qb VSS 0.0
VQ4_15 xr4c15_q VSS 0.0
VQB4_15 xr4c15_qb VSS 1.8
VQ5_0 xr5c0_q VSS 1.8
VQB5_0 xr5c0_qb VSS 0.0
VQ5_1 xr5c1_q VSS 0.0
VQB5_1 xr5c1_qb VSS 1.8
VQ5_2 xr5c2_q VSS 1.8
VQB5_2 xr5c2_qb VSS 0.0
VQ5_3 xr5c3_q VSS 0.0
VQB5_3 xr5c3_qb VSS 1.8
VQ5_4 xr5c4_q VSS 1.8
VQB5_4 xr5c4_qb VSS 0.0
VQ5_5 xr5c5_q VSS 0.0
VQB5_5 xr5c5_qb VSS 1.8
VQ5_6 xr5c6_q VSS 1.8
VQB5_6 xr5c6_qb VSS 0.0
VQ5_7 xr5c7_q VSS 1.8
VQB5_7 xr5c7_qb VSS 0.0
VQ5_8 xr5c8_q VSS 1.8
VQB5_8 xr5c8_qb VSS 0.0
VQ5_9 xr5c9_q VSS 0.0
VQB5_9 xr5c9_qb VSS 1.8
VQ5_10 xr5c10_q VSS 1.8
VQB5_10 xr5c10_qb VSS 0.0
VQ5_11 xr5c11_q VSS 0.0
VQB5_11 xr5c11_qb VSS 1.8
VQ5_12 xr5c12_q VSS 1.8
VQB5_12 xr5c12_qb VSS 0.0
VQ5_13 xr5c13_q VSS 0.0
VQB5_13 xr5c13_qb VSS 1.8
VQ5_14 xr5c14_q VSS 1.8
VQB5_14 xr5c14_qb VSS 0.0
VQ5_15 xr5c15_q VSS 0.0
VQB5_15 xr5c15_qb VSS 1.8
VQ6_0 xr6c0_q VSS 0.0
VQB6_0 xr6c0_qb VSS 1.8
VQ6_1 xr6c1_q VSS 1.8
VQB6_1 xr6c1_qb VSS 0.0
VQ6_2 xr6c2_q VSS 1.8
VQB6_2 xr6c2_qb VSS 0.0
VQ6_3 xr6c3_q VSS 0.0
VQB6_3 xr6c3_qb VSS 1.8
VQ6_4 xr6c4_q VSS 0.0
VQB6_4 xr6c4_qb VSS 1.8
VQ6_5 xr6c5_q VSS 1.8
VQB6_5 xr6c5_qb VSS 0.0
VQ6_6 xr6c6_q VSS 1.8
VQB6_6 xr6c6_qb VSS 0.0
VQ6_7 xr6c7_q VSS 0.0
VQB6_7 xr6c7_qb VSS 1.8
VQ6_8 xr6c8_q VSS 0.0
VQB6_8 xr6c8_qb VSS 1.8
VQ6_9 xr6c9_q VSS 1.8
VQB6_9 xr6c9_qb VSS 0.0
VQ6_10 xr6c10_q VSS 1.8
VQB6_10 xr6c10_qb VSS 0.0
VQ6_11 xr6c11_q VSS 0.0
VQB6_11 xr6c11_qb VSS 1.8
VQ6_12 xr6c12_q VSS 0.0
VQB6_12 xr6c12_qb VSS 1.8
VQ6_13 xr6c13_q VSS 1.8
VQB6_13 xr6c13_qb VSS 0.0
VQ6_14 xr6c14_q VSS 1.8
VQB6_14 xr6c14_qb VSS 0.0
VQ6_15 xr6c15_q VSS 0.0
VQB6_15 xr6c15_qb VSS 1.8
VQ7_0 xr7c0_q VSS 1.8
VQB7_0 xr7c0_qb VSS 0.0
VQ7_1 xr7c1_q VSS 1.8
VQB7_1 xr7c1_qb VSS 0.0
VQ7_2 xr7c2_q VSS 1.8
VQB7_2 xr7c2_qb VSS 0.0
VQ7_3 xr7c3_q VSS 0.0
VQB7_3 xr7c3_qb VSS 1.8
VQ7_4 xr7c4_q VSS 1.8
VQB7_4 xr7c4_qb VSS 0.0
VQ7_5 xr7c5_q VSS 1.8
VQB7_5 xr7c5_qb VSS 0.0
VQ7_6 xr7c6_q VSS 1.8
VQB7_6 xr7c6_qb VSS 0.0
VQ7_7 xr7c7_q VSS 0.0
VQB7_7 xr7c7_qb VSS 1.8
VQ7_8 xr7c8_q VSS 1.8
VQB7_8 xr7c8_qb VSS 0.0
VQ7_9 xr7c9_q VSS 1.8
VQB7_9 xr7c9_qb VSS 0.0
VQ7_10 xr7c10_q VSS 1.8
VQB7_10 xr7c10_qb VSS 0.0
VQ7_11 xr7c11_q VSS 0.0
VQB7_11 xr7c11_qb VSS 1.8
VQ7_12 xr7c12_q VSS 1.8
VQB7_12 xr7c12_qb VSS 0.0
VQ7_13 xr7c13_q VSS 1.8
VQB7_13 xr7c13_qb VSS 0.0
VQ7_14 xr7c14_q VSS 1.8
VQB7_14 xr7c14_qb VSS 0.0
VQ7_15 xr7c15_q VSS 0.0
VQB7_15 xr7c15_qb VSS 1.8
VQ8_0 xr8c0_q VSS 0.0
VQB8_0 xr8c0_qb VSS 1.8
VQ8_1 xr8c1_q VSS 0.0
VQB8_1 xr8c1_qb VSS 1.8
VQ8_2 xr8c2_q VSS 0.0
VQB8_2 xr8c2_qb VSS 1.8
VQ8_3 xr8c3_q VSS 1.8
VQB8_3 xr8c3_qb VSS 0.0
VQ8_4 xr8c4_q VSS 0.0
VQB8_4 xr8c4_qb VSS 1.8
VQ8_5 xr8c5_q VSS 0.0
VQB8_5 xr8c5_qb VSS 1.8
VQ8_6 xr8c6_q VSS 0.0
VQB8_6 xr8c6_qb VSS 1.8
VQ8_7 xr8c7_q VSS 1.8
VQB8_7 xr8c7_qb VSS 0.0
VQ8_8 xr8c8_q VSS 0.0
VQB8_8 xr8c8_qb VSS 1.8
VQ8_9 xr8c9_q VSS 0.0
VQB8_9 xr8c9_qb VSS 1.8
VQ8_10 xr8c10_q VSS 0.0
VQB8_10 xr8c10_qb VSS 1.8
VQ8_11 xr8c11_q VSS 1.8
VQB8_11 xr8c11_qb VSS 0.0
VQ8_12 xr8c12_q VSS 0.0
VQB8_12 xr8c12_qb VSS 1.8
VQ8_13 xr8c13_q VSS 0.0
VQB8_13 xr8c13_qb VSS 1.8
VQ8_14 xr8c14_q VSS 0.0
VQB8_14 xr8c14_qb VSS 1.8
VQ8_15 xr8c15_q VSS 1.8
VQB8_15 xr8c15_qb VSS 0.0
VQ9_0 xr9c0_q VSS 1.8
VQB9_0 xr9c0_qb VSS 0.0
VQ9_1 xr9c1_q VSS 0.0
VQB9_1 xr9c1_qb VSS 1.8
VQ9_2 xr9c2_q VSS 0.0
VQB9_2 xr9c2_qb VSS 1.8
VQ9_3 xr9c3_q VSS 1.8
VQB9_3 xr9c3_qb VSS 0.0
VQ9_4 xr9c4_q VSS 1.8
VQB9_4 xr9c4_qb VSS 0.0
VQ9_5 xr9c5_q VSS 0.0
VQB9_5 xr9c5_qb VSS 1.8
VQ9_6 xr9c6_q VSS 0.0
VQB9_6 xr9c6_qb VSS 1.8
VQ9_7 xr9c7_q VSS 1.8
VQB9_7 xr9c7_qb VSS 0.0
VQ9_8 xr9c8_q VSS 1.8
VQB9_8 xr9c8_qb VSS 0.0
VQ9_9 xr9c9_q VSS 0.0
VQB9_9 xr9c9_qb VSS 1.8
VQ9_10 xr9c10_q VSS 0.0
VQB9_10 xr9c10_qb VSS 1.8
VQ9_11 xr9c11_q VSS 1.8
VQB9_11 xr9c11_qb VSS 0.0
VQ9_12 xr9c12_q VSS 1.8
VQB9_12 xr9c12_qb VSS 0.0
VQ9_13 xr9c13_q VSS 0.0
VQB9_13 xr9c13_qb VSS 1.8
VQ9_14 xr9c14_q VSS 0.0
VQB9_14 xr9c14_qb VSS 1.8
VQ9_15 xr9c15_q VSS 1.8
VQB9_15 xr9c15_qb VSS 0.0
VQ10_0 xr10c0_q VSS 0.0
VQB10_0 xr10c0_qb VSS 1.8
VQ10_1 xr10c1_q VSS 1.8
VQB10_1 xr10c1_qb VSS 0.0
VQ10_2 xr10c2_q VSS 0.0
VQB10_2 xr10c2_qb VSS 1.8
VQ10_3 xr10c3_q VSS 1.8
VQB10_3 xr10c3_qb VSS 0.0
VQ10_4 xr10c4_q VSS 0.0
VQB10_4 xr10c4_qb VSS 1.8
VQ10_5 xr10c5_q VSS 1.8
VQB10_5 xr10c5_qb VSS 0.0
VQ10_6 xr10c6_q VSS 0.0
VQB10_6 xr10c6_qb VSS 1.8
VQ10_7 xr10c7_q VSS 1.8
VQB10_7 xr10c7_qb VSS 0.0
VQ10_8 xr10c8_q VSS 0.0
VQB10_8 xr10c8_qb VSS 1.8
VQ10_9 xr10c9_q VSS 1.8
VQB10_9 xr10c9_qb VSS 0.0
VQ10_10 xr10c10_q VSS 0.0
VQB10_10 xr10c10_qb VSS 1.8
VQ10_11 xr10c11_q VSS 1.8
VQB10_11 xr10c11_qb VSS 0.0
VQ10_12 xr10c12_q VSS 0.0
VQB10_12 xr10c12_qb VSS 1.8
VQ10_13 xr10c13_q VSS 1.8
VQB10_13 xr10c13_qb VSS 0.0
VQ10_14 xr10c14_q VSS 0.0
VQB10_14 xr10c14_qb VSS 1.8
VQ10_15 xr10c15_q VSS 1.8
VQB10_15 xr10c15_qb VSS 0.0
VQ11_0 xr11c0_q VSS 1.8
VQB11_0 xr11c0_qb VSS 0.0
VQ11_1 xr11c1_q VSS 1.8
VQB11_1 xr11c1_qb VSS 0.0
VQ11_2 xr11c2_q VSS 0.0
VQB11_2 xr11c2_qb VSS 1.8
VQ11_3 xr11c3_q VSS 1.8
VQB11_3 xr11c3_qb VSS 0.0
VQ11_4 xr11c4_q VSS 1.8
VQB11_4 xr11c4_qb VSS 0.0
VQ11_5 xr11c5_q VSS 1.8
VQB11_5 xr11c5_qb VSS 0.0
VQ11_6 xr11c6_q VSS 0.0
VQB11_6 xr11c6_qb VSS 1.8
VQ11_7 xr11c7_q VSS 1.8
VQB11_7 xr11c7_qb VSS 0.0
VQ11_8 xr11c8_q VSS 1.8
VQB11_8 xr11c8_qb VSS 0.0
VQ11_9 xr11c9_q VSS 1.8
VQB11_9 xr11c9_qb VSS 0.0
VQ11_10 xr11c10_q VSS 0.0
VQB11_10 xr11c10_qb VSS 1.8
VQ11_11 xr11c11_q VSS 1.8
VQB11_11 xr11c11_qb VSS 0.0
VQ11_12 xr11c12_q VSS 1.8
VQB11_12 xr11c12_qb VSS 0.0
VQ11_13 xr11c13_q VSS 1.8
VQB11_13 xr11c13_qb VSS 0.0
VQ11_14 xr11c14_q VSS 0.0
VQB11_14 xr11c14_qb VSS 1.8
VQ11_15 xr11c15_q VSS 1.8
VQB11_15 xr11c15_qb VSS 0.0
VQ12_0 xr12c0_q VSS 0.0
VQB12_0 xr12c0_qb VSS 1.8
VQ12_1 xr12c1_q VSS 0.0
VQB12_1 xr12c1_qb VSS 1.8
VQ12_2 xr12c2_q VSS 1.8
VQB12_2 xr12c2_qb VSS 0.0
VQ12_3 xr12c3_q VSS 1.8
VQB12_3 xr12c3_qb VSS 0.0
VQ12_4 xr12c4_q VSS 0.0
VQB12_4 xr12c4_qb VSS 1.8
VQ12_5 xr12c5_q VSS 0.0
VQB12_5 xr12c5_qb VSS 1.8
VQ12_6 xr12c6_q VSS 1.8
VQB12_6 xr12c6_qb VSS 0.0
VQ12_7 xr12c7_q VSS 1.8
VQB12_7 xr12c7_qb VSS 0.0
VQ12_8 xr12c8_q VSS 0.0
VQB12_8 xr12c8_qb VSS 1.8
VQ12_9 xr12c9_q VSS 0.0
VQB12_9 xr12c9_qb VSS 1.8
VQ12_10 xr12c10_q VSS 1.8
VQB12_10 xr12c10_qb VSS 0.0
VQ12_11 xr12c11_q VSS 1.8
VQB12_11 xr12c11_qb VSS 0.0
VQ12_12 xr12c12_q VSS 0.0
VQB12_12 xr12c12_qb VSS 1.8
VQ12_13 xr12c13_q VSS 0.0
VQB12_13 xr12c13_qb VSS 1.8
VQ12_14 xr12c14_q VSS 1.8
VQB12_14 xr12c14_qb VSS 0.0
VQ12_15 xr12c15_q VSS 1.8
VQB12_15 xr12c15_qb VSS 0.0
VQ13_0 xr13c0_q VSS 1.8
VQB13_0 xr13c0_qb VSS 0.0
VQ13_1 xr13c1_q VSS 0.0
VQB13_1 xr13c1_qb VSS 1.8
VQ13_2 xr13c2_q VSS 1.8
VQB13_2 xr13c2_qb VSS 0.0
VQ13_3 xr13c3_q VSS 1.8
VQB13_3 xr13c3_qb VSS 0.0
VQ13_4 xr13c4_q VSS 1.8
VQB13_4 xr13c4_qb VSS 0.0
VQ13_5 xr13c5_q VSS 0.0
VQB13_5 xr13c5_qb VSS 1.8
VQ13_6 xr13c6_q VSS 1.8
VQB13_6 xr13c6_qb VSS 0.0
VQ13_7 xr13c7_q VSS 1.8
VQB13_7 xr13c7_qb VSS 0.0
VQ13_8 xr13c8_q VSS 1.8
VQB13_8 xr13c8_qb VSS 0.0
VQ13_9 xr13c9_q VSS 0.0
VQB13_9 xr13c9_qb VSS 1.8
VQ13_10 xr13c10_q VSS 1.8
VQB13_10 xr13c10_qb VSS 0.0
VQ13_11 xr13c11_q VSS 1.8
VQB13_11 xr13c11_qb VSS 0.0
VQ13_12 xr13c12_q VSS 1.8
VQB13_12 xr13c12_qb VSS 0.0
VQ13_13 xr13c13_q VSS 0.0
VQB13_13 xr13c13_qb VSS 1.8
VQ13_14 xr13c14_q VSS 1.8
VQB13_14 xr13c14_qb VSS 0.0
VQ13_15 xr13c15_q VSS 1.8
VQB13_15 xr13c15_qb VSS 0.0
VQ14_0 xr14c0_q VSS 0.0
VQB14_0 xr14c0_qb VSS 1.8
VQ14_1 xr14c1_q VSS 1.8
VQB14_1 xr14c1_qb VSS 0.0
VQ14_2 xr14c2_q VSS 1.8
VQB14_2 xr14c2_qb VSS 0.0
VQ14_3 xr14c3_q VSS 1.8
VQB14_3 xr14c3_qb VSS 0.0
VQ14_4 xr14c4_q VSS 0.0
VQB14_4 xr14c4_qb VSS 1.8
VQ14_5 xr14c5_q VSS 1.8
VQB14_5 xr14c5_qb VSS 0.0
VQ14_6 xr14c6_q VSS 1.8
VQB14_6 xr14c6_qb VSS 0.0
VQ14_7 xr14c7_q VSS 1.8
VQB14_7 xr14c7_qb VSS 0.0
VQ14_8 xr14c8_q VSS 0.0
VQB14_8 xr14c8_qb VSS 1.8
VQ14_9 xr14c9_q VSS 1.8
VQB14_9 xr14c9_qb VSS 0.0
VQ14_10 xr14c10_q VSS 1.8
VQB14_10 xr14c10_qb VSS 0.0
VQ14_11 xr14c11_q VSS 1.8
VQB14_11 xr14c11_qb VSS 0.0
VQ14_12 xr14c12_q VSS 0.0
VQB14_12 xr14c12_qb VSS 1.8
VQ14_13 xr14c13_q VSS 1.8
VQB14_13 xr14c13_qb VSS 0.0
VQ14_14 xr14c14_q VSS 1.8
VQB14_14 xr14c14_qb VSS 0.0
VQ14_15 xr14c15_q VSS 1.8
VQB14_15 xr14c15_qb VSS 0.0
VQ15_0 xr15c0_q VSS 1.8
VQB15_0 xr15c0_qb VSS 0.0
VQ15_1 xr15c1_q VSS 1.8
VQB15_1 xr15c1_qb VSS 0.0
VQ15_2 xr15c2_q VSS 1.8
VQB15_2 xr15c2_qb VSS 0.0
VQ15_3 xr15c3_q VSS 1.8
VQB15_3 xr15c3_qb VSS 0.0
VQ15_4 xr15c4_q VSS 1.8
VQB15_4 xr15c4_qb VSS 0.0
VQ15_5 xr15c5_q VSS 1.8
VQB15_5 xr15c5_qb VSS 0.0
VQ15_6 xr15c6_q VSS 1.8
VQB15_6 xr15c6_qb VSS 0.0
VQ15_7 xr15c7_q VSS 1.8
VQB15_7 xr15c7_qb VSS 0.0
VQ15_8 xr15c8_q VSS 1.8
VQB15_8 xr15c8_qb VSS 0.0
VQ15_9 xr15c9_q VSS 1.8
VQB15_9 xr15c9_qb VSS 0.0
VQ15_10 xr15c10_q VSS 1.8
VQB15_10 xr15c10_qb VSS 0.0
VQ15_11 xr15c11_q VSS 1.8
VQB15_11 xr15c11_qb VSS 0.0
VQ15_12 xr15c12_q VSS 1.8
VQB15_12 xr15c12_qb VSS 0.0
VQ15_13 xr15c13_q VSS 1.8
VQB15_13 xr15c13_qb VSS 0.0
VQ15_14 xr15c14_q VSS 1.8
VQB15_14 xr15c14_qb VSS 0.0
VQ15_15 xr15c15_q VSS 1.8
VQB15_15 xr15c15_qb VSS 0.0
BR0 RBL0 VSS V = v(WL1) + v(WL3) + v(WL5) + v(WL7) + v(WL9) + v(WL11) + v(WL13) + v(WL15)
BR1 RBL1 VSS V = v(WL2) + v(WL3) + v(WL6) + v(WL7) + v(WL10) + v(WL11) + v(WL14) + v(WL15)
BR2 RBL2 VSS V = v(WL4) + v(WL5) + v(WL6) + v(WL7) + v(WL12) + v(WL13) + v(WL14) + v(WL15)
BR3 RBL3 VSS V = v(WL8) + v(WL9) + v(WL10) + v(WL11) + v(WL12) + v(WL13) + v(WL14) + v(WL15)
BR4 RBL4 VSS V = v(WL1) + v(WL3) + v(WL5) + v(WL7) + v(WL9) + v(WL11) + v(WL13) + v(WL15)
BR5 RBL5 VSS V = v(WL2) + v(WL3) + v(WL6) + v(WL7) + v(WL10) + v(WL11) + v(WL14) + v(WL15)
BR6 RBL6 VSS V = v(WL4) + v(WL5) + v(WL6) + v(WL7) + v(WL12) + v(WL13) + v(WL14) + v(WL15)
BR7 RBL7 VSS V = v(WL8) + v(WL9) + v(WL10) + v(WL11) + v(WL12) + v(WL13) + v(WL14) + v(WL15)
BR8 RBL8 VSS V = v(WL1) + v(WL3) + v(WL5) + v(WL7) + v(WL9) + v(WL11) + v(WL13) + v(WL15)
BR9 RBL9 VSS V = v(WL2) + v(WL3) + v(WL6) + v(WL7) + v(WL10) + v(WL11) + v(WL14) + v(WL15)
BR10 RBL10 VSS V = v(WL4) + v(WL5) + v(WL6) + v(WL7) + v(WL12) + v(WL13) + v(WL14) + v(WL15)
BR11 RBL11 VSS V = v(WL8) + v(WL9) + v(WL10) + v(WL11) + v(WL12) + v(WL13) + v(WL14) + v(WL15)
BR12 RBL12 VSS V = v(WL1) + v(WL3) + v(WL5) + v(WL7) + v(WL9) + v(WL11) + v(WL13) + v(WL15)
BR13 RBL13 VSS V = v(WL2) + v(WL3) + v(WL6) + v(WL7) + v(WL10) + v(WL11) + v(WL14) + v(WL15)
BR14 RBL14 VSS V = v(WL4) + v(WL5) + v(WL6) + v(WL7) + v(WL12) + v(WL13) + v(WL14) + v(WL15)
BR15 RBL15 VSS V = v(WL8) + v(WL9) + v(WL10) + v(WL11) + v(WL12) + v(WL13) + v(WL14) + v(WL15)
.ends

* Word select
.subckt hakpuf_decoder VDD VSS A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
BWL0 WL0 VSS V = (v(A0) < 0.9) * (v(A1) < 0.9) * (v(A2) < 0.9) * (v(A3) < 0.9) ? 1.8 : 0
BWL1 WL1 VSS V = (v(A0) > 0.9) * (v(A1) < 0.9) * (v(A2) < 0.9) * (v(A3) < 0.9) ? 1.8 : 0
BWL2 WL2 VSS V = (v(A0) < 0.9) * (v(A1) > 0.9) * (v(A2) < 0.9) * (v(A3) < 0.9) ? 1.8 : 0
BWL3 WL3 VSS V = (v(A0) > 0.9) * (v(A1) > 0.9) * (v(A2) < 0.9) * (v(A3) < 0.9) ? 1.8 : 0
BWL4 WL4 VSS V = (v(A0) < 0.9) * (v(A1) < 0.9) * (v(A2) > 0.9) * (v(A3) < 0.9) ? 1.8 : 0
BWL5 WL5 VSS V = (v(A0) > 0.9) * (v(A1) < 0.9) * (v(A2) > 0.9) * (v(A3) < 0.9) ? 1.8 : 0
BWL6 WL6 VSS V = (v(A0) < 0.9) * (v(A1) > 0.9) * (v(A2) > 0.9) * (v(A3) < 0.9) ? 1.8 : 0
BWL7 WL7 VSS V = (v(A0) > 0.9) * (v(A1) > 0.9) * (v(A2) > 0.9) * (v(A3) < 0.9) ? 1.8 : 0
BWL8 WL8 VSS V = (v(A0) < 0.9) * (v(A1) < 0.9) * (v(A2) < 0.9) * (v(A3) > 0.9) ? 1.8 : 0
BWL9 WL9 VSS V = (v(A0) > 0.9) * (v(A1) < 0.9) * (v(A2) < 0.9) * (v(A3) > 0.9) ? 1.8 : 0
BWL10 WL10 VSS V = (v(A0) < 0.9) * (v(A1) > 0.9) * (v(A2) < 0.9) * (v(A3) > 0.9) ? 1.8 : 0
BWL11 WL11 VSS V = (v(A0) > 0.9) * (v(A1) > 0.9) * (v(A2) < 0.9) * (v(A3) > 0.9) ? 1.8 : 0
BWL12 WL12 VSS V = (v(A0) < 0.9) * (v(A1) < 0.9) * (v(A2) > 0.9) * (v(A3) > 0.9) ? 1.8 : 0
BWL13 WL13 VSS V = (v(A0) > 0.9) * (v(A1) < 0.9) * (v(A2) > 0.9) * (v(A3) > 0.9) ? 1.8 : 0
BWL14 WL14 VSS V = (v(A0) < 0.9) * (v(A1) > 0.9) * (v(A2) > 0.9) * (v(A3) > 0.9) ? 1.8 : 0
BWL15 WL15 VSS V = (v(A0) > 0.9) * (v(A1) > 0.9) * (v(A2) > 0.9) * (v(A3) > 0.9) ? 1.8 : 0
RWLEN WLEN VSS 1k
.ends

* Bitline sensing
.subckt hakpuf_readout VDD VSS CLK REN RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WLEN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
BD0 DOUT0 VSS V = v(RBL0) > 0.9 ? 1.8 : 0
BD1 DOUT1 VSS V = v(RBL1) > 0.9 ? 1.8 : 0
BD2 DOUT2 VSS V = v(RBL2) > 0.9 ? 1.8 : 0
BD3 DOUT3 VSS V = v(RBL3) > 0.9 ? 1.8 : 0
BD4 DOUT4 VSS V = v(RBL4) > 0.9 ? 1.8 : 0
BD5 DOUT5 VSS V = v(RBL5) > 0.9 ? 1.8 : 0
BD6 DOUT6 VSS V = v(RBL6) > 0.9 ? 1.8 : 0
BD7 DOUT7 VSS V = v(RBL7) > 0.9 ? 1.8 : 0
BD8 DOUT8 VSS V = v(RBL8) > 0.9 ? 1.8 : 0
BD9 DOUT9 VSS V = v(RBL9) > 0.9 ? 1.8 : 0
BD10 DOUT10 VSS V = v(RBL10) > 0.9 ? 1.8 : 0
BD11 DOUT11 VSS V = v(RBL11) > 0.9 ? 1.8 : 0
BD12 DOUT12 VSS V = v(RBL12) > 0.9 ? 1.8 : 0
BD13 DOUT13 VSS V = v(RBL13) > 0.9 ? 1.8 : 0
BD14 DOUT14 VSS V = v(RBL14) > 0.9 ? 1.8 : 0
BD15 DOUT15 VSS V = v(RBL15) > 0.9 ? 1.8 : 0
RCLK CLK VSS 1MEG
.ends

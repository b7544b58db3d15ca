* ---------------------------------------------------------------------------
* hakpuf_cell.spice    keeper cell with clamps and read port
* ---------------------------------------------------------------------------

.subckt hakpuf_cell RBL WL CLR VPUF VNW VSS

* Keeper pair
* L = 0.15 gives the largest offset spread to noise, 14.9 against 11.8, 10.1 and 8.6 at 0.25, 0.35 and 0.5.
XMN1     Q      QB     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, spread to noise 14.9
XMP1     Q      QB     VPUF   VNW  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, spread to noise 14.9
XMN2     QB     Q      VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of MN1
XMP2     QB     Q      VPUF   VNW  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of MP1

* Storage node clamps
XMC1     Q      CLR    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a few fF, clears in ns
XMC2     QB     CLR    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of MC1

* Read port
XMR1     RN     Q      VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum stack still swings RBL in ns
XMR2     RBL    WL     RN     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum stack still swings RBL in ns

* Read port dummy
* MD2 copies MR2 onto DN, drain on RBL and held off, so that the bitline leaks into DN
* as it leaks into RN. With its drain on VSS the hot corners showed 0.5 mV of skew.
XMD1     DN     QB     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of MR1
XMD2     RBL    VSS    DN     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of MR2, held off

* Read node clamps
* A read of Q = 0 leaves RN near VDD - Vtn. Emptied through MR1 at the next power-up, it
* would kick Q by several mV, so RN is cleared with the storage nodes and DN with it for symmetry.
XMC3     RN     CLR    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, node is a few fF
XMC4     DN     CLR    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of MC3

.ends hakpuf_cell

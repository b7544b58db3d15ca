hakpuf DIS and CLR drivers turning off into lumped core loads
* ---------------------------------------------------------------------------
* dis_driver.sp    DIS, CLR and VPUF through the least off time
* ---------------------------------------------------------------------------

* Powered state: header fully on, HON latched, DIS and CLR low, WAKE high
.ic v(vpuf)={vdd} v(hg)=0 v(dis)=0 v(clr)=0
.ic v(xramp.hon)={vdd} v(xramp.honb)=0 v(xramp.rep)={vdd}

* PWR falls on the edge of 10 ns and stays low for the sequencer's least off
* time of 25 cycles
.param tfall = 10.5n
.param toff  = 500n
.csparam tfall = {tfall}
.csparam toff  = {toff}

VDD      vdd     0       {vdd}
VPWR     pwrs    0       pwl(0 {vdd} {tfall} {vdd} {tfall + 0.2n} 0)
RPWR     pwrs    pwr     500

xramp    vdd 0 pwr hg vpuf dis clr wake hakpuf_ramp
CWAKE    wake    0       5f

* ---------------------------------------------------------------------------
* Core loads
* ---------------------------------------------------------------------------

* Devices on DIS, CLR, HG and VPUF as in hakpuf_core, and the wire loads of its
* extraction at tt. The 1,024 clamp gates and the 512 cell PMOS on VPUF are
* each lumped into one device of their summed width.
XMPH     vpuf    hg      vdd     vdd  sky130_fd_pr__pfet_01v8 W=8      L=0.5  nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74 $ header, as in the core
XMND     vpuf    dis     0       0    sky130_fd_pr__nfet_01v8 W=2      L=0.15 nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16  $ rail discharge, as in the core
XMCL     0       clr     0       0    sky130_fd_pr__nfet_01v8 W=430.08 L=0.15 nf=32 ad=62.36 as=62.36 pd=727.0 ps=727.0 $ 1,024 clamps of 0.42 um
XMPC     vpuf    vdd     vpuf    vdd  sky130_fd_pr__pfet_01v8 W=215.04 L=0.15 nf=32 ad=31.18 as=31.18 pd=363.5 ps=363.5 $ 512 cell PMOS, junctions on VPUF

CCLR     clr     0       463f   $ to VSS, storage nodes and bitlines
CCLRD    clr     vdd     125f   $ to VDD
CCLRV    clr     vpuf    73f    $ to VPUF, which NEUT cancels
CPUF     vpuf    0       141f   $ to VSS, storage nodes and bitlines
CPUFD    vpuf    vdd     115f   $ to VDD

.option klu

.control
save vdd pwr dis clr vpuf hg
let tend = tfall + toff
tran 0.1n $&tend

let rail = v(vdd)[0]
let half = 0.5 * rail

* Lower of DIS and CLR from 20 ns after PWR falls to the end of the off time
let tdown = 0
meas tran tdown when v(pwr)=$&half fall=1 > /dev/null
let from = tdown + 20n
meas tran dislow min v(dis) from=$&from to=$&tend > /dev/null
meas tran clrlow min v(clr) from=$&from to=$&tend > /dev/null
let dis_low_pct = 100 * dislow / rail
if clrlow lt dislow
  let dis_low_pct = 100 * clrlow / rail
end
echo dis_low_pct = $&dis_low_pct

* Rail at the end of the off time
meas tran vpufend find v(vpuf) at=$&tend > /dev/null
let vpuf_end_mv = 1e3 * vpufend
echo vpuf_end_mv = $&vpuf_end_mv
.endc

.end

hakpuf_core systematic skew of the drawn cell on the tied ramp
* ---------------------------------------------------------------------------
* core_skew.sp    tied-ramp offset and release residue without mismatch
* ---------------------------------------------------------------------------

.include cells/hakpuf_ramp.spice

* Supply and PWR
VDD   vdd  0 {vdd}
VPWR  pwrs 0 pwl 0 0 100n 0 100.2n {vdd}
RPWR  pwrs pwr 500

* Ramp driver, loaded by WAKE's sequencer input
xramp vdd 0 pwr hg vpuf dis wake hakpuf_ramp
CWAKE wake 0 5f

* Word lines held low, bitlines held at VDD as by the precharge devices
xcore vdd 0 vpuf hg dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7
+ rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ hakpuf_core
RP0   rbl0  vdd 2k
RP1   rbl1  vdd 2k
RP2   rbl2  vdd 2k
RP3   rbl3  vdd 2k
RP4   rbl4  vdd 2k
RP5   rbl5  vdd 2k
RP6   rbl6  vdd 2k
RP7   rbl7  vdd 2k
RP8   rbl8  vdd 2k
RP9   rbl9  vdd 2k
RP10  rbl10 vdd 2k
RP11  rbl11 vdd 2k
RP12  rbl12 vdd 2k
RP13  rbl13 vdd 2k
RP14  rbl14 vdd 2k
RP15  rbl15 vdd 2k

* Tie
* Without mismatch every inner cell of a column is alike, so a free cell of
* the tied cell's column gives the release residue in the same run.
VT    xcore.xr5c5.q t 0
RT    t xcore.xr5c5.qb 1

* Gear integration, since trapezoidal ringing of the node currents swamps
* the few pA that the 1 mV step moves the tie current by (doc/failures.rst)
.option klu method=gear

.control
save vpuf dis i(vt) v(xcore.xr3c5.q) v(xcore.xr3c5.qb)
let supply = @vdd[dc]

* Tied ramp, then the same with 1 mV across the tie
tran 1n 1.2u
linearize
set first = "$curplot"
reset
alter vt dc = 1m
tran 1n 1.2u
linearize
let rail = v(vpuf)
let tie = {$first}.vt#branch
let stepped = vt#branch

* Release residue as DIS falls through 5 % of VDD
let level = 0.05 * supply
let split = {$first}.v(xcore.xr3c5.q) - {$first}.v(xcore.xr3c5.qb)
meas tran trel when v(dis)=$&level fall=1 > /dev/null
meas tran residue find split at=$&trel > /dev/null

* Offset weighted over the regeneration. With Q - QB = v and a regeneration
* rate a = g / Cd where the tie conductance g is positive, dv/dt = a (v + x)
* ends with the sign of v0 + integral of a x exp(-integral of a), so each
* rail counts by a exp(-integral of a). Cd = 2 fF, half of the 3.3 to 3.6 fF
* on each extracted storage node plus the Q-QB coupling, puts the weighted
* rail where the cells of the model bench decide at tt, ss and ff.
* The tie current flows from Q through VT to QB, so x = current / g is
* positive where the cell prefers Q high, the sign of the residue.
let cdiff = 2e-15
let conductance = (stepped - tie) / 1m
let gain = (conductance gt 0) * conductance / cdiff
let decay = exp(-integ(gain))
let settled = integ(gain * decay)
let pulled = integ((conductance gt 0) * tie * decay / cdiff)
let railed = integ(gain * decay * rail)
let last = length(settled) - 1
let offset = pulled[last] / settled[last]
let offset_mv = 1e3 * offset
let skew_mv = 1e3 * abs(offset + residue)
let residue_mv = 1e3 * residue
let decision_rail_v = railed[last] / settled[last]
let settled_share = settled[last]
echo skew_mv = $&skew_mv
echo residue_mv = $&residue_mv
echo offset_mv = $&offset_mv
echo decision_rail_v = $&decision_rail_v
echo settled_share = $&settled_share
.endc

.end

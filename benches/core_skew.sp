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
xramp vdd 0 pwr hg vpuf dis clr wake hakpuf_ramp
CWAKE wake 0 5f

* Word lines held low, bitlines held at VDD as by the precharge devices
xcore vdd 0 vpuf hg dis clr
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
save vpuf clr i(vt) v(xcore.xr3c5.q) v(xcore.xr3c5.qb) v(xcore.xr5c5.q) v(t)
let supply = @vdd[dc]

* Tied ramp
tran 1n 1.2u
linearize
set first = "$curplot"
let size = abs(v(xcore.xr3c5.q) - v(xcore.xr3c5.qb))

* Deciding rail, where the free cell passes 50 mV
let tdecide = -1
meas tran tdecide when size = 0.05 rise = 1 > /dev/null
if tdecide lt 0
  echo error: the free cell never passes 50 mV
  quit
end
meas tran rail_at find v(vpuf) at = $&tdecide > /dev/null
set deciding = $&rail_at

* Same ramp with 1 mV across the tie. A 1 mV triangle on the tie, 2 ns up
* and 2 ns down from the whole nanosecond before the deciding time, measures
* the node capacitance where the cell decides. Whole nanoseconds keep the
* corners on the linearized points.
let start = floor(1e9 * tdecide) * 1e-9
let peak = start + 2n
let stop = start + 4n
let bridged = start + 5n
set start = $&start
set peak = $&peak
set stop = $&stop
set bridged = $&bridged
reset
alter vt dc = 1m
alter @vt[pwl] = [ 0 1m $start 1m $peak 2m $stop 1m ]
tran 1n 1.2u
linearize
let rail = v(vpuf)
let tie = {$first}.vt#branch
let stepped = vt#branch
let voltage = v(xcore.xr5c5.q) - v(t)

* Node capacitance Cd = -sum(I du) / sum(du^2 / dt), half of each node's
* capacitance plus the Q-QB coupling. The slow parts of the tie current leave
* almost nothing in the sum over a pulse that returns to where it started.
let last = length(voltage) - 1
let moved = voltage[1, last] - voltage[0, last - 1]
let pushed = stepped[1, last] * moved
let squared = moved * moved / 1n
let cdiff = -mean(pushed) / mean(squared)
let node_cap_ff = 1e15 * cdiff

* Release residue as CLR falls through 5 % of VDD
let level = 0.05 * supply
let split = {$first}.v(xcore.xr3c5.q) - {$first}.v(xcore.xr3c5.qb)
meas tran trel when v(clr)=$&level fall=1 > /dev/null
meas tran residue find split at=$&trel > /dev/null

* Offset weighted over the regeneration. With Q - QB = v and a regeneration
* rate a = g / Cd where the tie conductance g is positive, dv/dt = a (v + x)
* ends with the sign of v0 + integral of a x exp(-integral of a), so each
* rail counts by a exp(-integral of a). The conductance is bridged by a
* straight line over the pulse and 1 ns after it.
* The tie current flows from Q through VT to QB, so x = current / g is
* positive where the cell prefers Q high, the sign of the residue.
let measured = (stepped - tie) / 1m
meas tran before find measured at = $start > /dev/null
meas tran after find measured at = $bridged > /dev/null
let inside = (time gt $start) * (time lt $bridged)
let line = before + (after - before) * (time - $start) / 5n
let conductance = measured + inside * (line - measured)
let gain = (conductance gt 0) * conductance / cdiff
let decay = exp(-integ(gain))
let settled = integ(gain * decay)
let pulled = integ((conductance gt 0) * tie * decay / cdiff)
let railed = integ(gain * decay * rail)
let offset = pulled[last] / settled[last]
let offset_mv = 1e3 * offset
let skew_mv = 1e3 * abs(offset + residue)
let residue_mv = 1e3 * residue
let weighted_rail_v = railed[last] / settled[last]
let settled_share = settled[last]
echo skew_mv = $&skew_mv
echo residue_mv = $&residue_mv
echo offset_mv = $&offset_mv
echo node_cap_ff = $&node_cap_ff
echo deciding_rail_v = $deciding
echo weighted_rail_v = $&weighted_rail_v
echo settled_share = $&settled_share
.endc

.end

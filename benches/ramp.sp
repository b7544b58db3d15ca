hakpuf ramp driver on the array, bias energy of one power-up
* ---------------------------------------------------------------------------
* ramp.sp    header ramp, HON and WAKE on the array
* ---------------------------------------------------------------------------

* Supplies, with the ramp block on its own source for its charge
VDD      vdd     0       {vdd}
VDDR     vddr    0       {vdd}

* PWR through a source resistance, first edge at 100 ns. The sequencer's
* schedule after it is digital: WAKE, seen once, drops PWR 400 ns later, the
* edge 0.3 ns long through a bridge whose edges are breakpoints of the
* analog run. The schedule is that of ramp_schedule.sp, which goes on to a
* second power-up, so the first one is simulated identically. The bridges
* only sense WAKE and drive their own nodes.
VPWR     pwr1    0       pwl(0 0 100n 0 100.3n {vdd})
EPWR     pwrs    pwr1    off     0       {-vdd}
RPWR     pwrs    pwr     500
CPWR     pwr     0       0.3p     $ edge of about 300 ps

AWAKE    [wake]  [woke]  sense
AHIGH    one     high
ASEEN    one     woke    nul     nul     seen    nseen   first
ADOWN    seen    down    after_400n
AUP      seen    up      after_1400n
AOFF     [down ~up]      offd    gate
AAGAIN   [up woke]       againd  gate
AOUT     [offd againd]   [off again]  bridge
.model   sense       adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)
.model   high        d_pullup
.model   first       d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p)
.model   after_400n  d_buffer(rise_delay = 400n fall_delay = 1p)
.model   after_1400n d_buffer(rise_delay = 1400n fall_delay = 1p)
.model   gate        d_and(rise_delay = 1p fall_delay = 1p)
.model   bridge      dac_bridge(out_low = 0 out_high = 1 t_rise = 0.3n t_fall = 0.3n)

* ---------------------------------------------------------------------------
* Ramp driver and array
* ---------------------------------------------------------------------------

xramp    vddr 0 pwr hg vpuf dis clr wake hakpuf_ramp

* Word lines low, bitlines held high as by an idle precharge PMOS
xcore    vdd 0 vpuf hg dis clr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ hakpuf_core
RP0      rbl0    vdd     2k
RP1      rbl1    vdd     2k
RP2      rbl2    vdd     2k
RP3      rbl3    vdd     2k
RP4      rbl4    vdd     2k
RP5      rbl5    vdd     2k
RP6      rbl6    vdd     2k
RP7      rbl7    vdd     2k
RP8      rbl8    vdd     2k
RP9      rbl9    vdd     2k
RP10     rbl10   vdd     2k
RP11     rbl11   vdd     2k
RP12     rbl12   vdd     2k
RP13     rbl13   vdd     2k
RP14     rbl14   vdd     2k
RP15     rbl15   vdd     2k

* Sequencer input load on WAKE
CWAKE    wake    0       5f

.option klu

.control
save v(pwr) v(hg) v(vpuf) v(dis) v(wake) i(vddr) v(off)
let supply = @vdd[dc]
let half   = supply / 2

* One power-up, which ends 20 ns after OFF starts the fall of PWR, or at 12 us
* if WAKE never comes (the WAKE measures then fail the run). Delete drops the
* save list as well as the stop, so the list is given again.
stop when v(off) > 0.5
tran 1n 12u
let t_stop = time[length(time) - 1] + 20n
delete all
save v(pwr) v(hg) v(vpuf) v(dis) v(wake) i(vddr) v(off)
stop when time > $&t_stop
resume

* ---------------------------------------------------------------------------
* Events
* ---------------------------------------------------------------------------

let low    = 0.1 * supply
let high   = 0.9 * supply
meas tran t_on    when v(pwr)=half rise=1
meas tran t_off   when v(pwr)=half fall=1
meas tran t_low   when v(vpuf)=low  rise=1
meas tran t_high  when v(vpuf)=high rise=1
meas tran t_wake  when v(wake)=half rise=1
meas tran v_wake  find v(vpuf) at=t_wake
meas tran v_min   min  v(vpuf) from=t_on to=t_wake
meas tran q_on    integ i(vddr) from=t_on to=t_off

* Largest fall below the running peak, 10 % of the ramp to WAKE
let rail = v(vpuf)
let clock = time
let peak = 0
let dip = 0
let i = 0
let n = length(clock)
while i < n
  if clock[i] > t_wake
    break
  end
  if clock[i] >= t_low
    if rail[i] > peak
      let peak = rail[i]
    end
    if peak - rail[i] > dip
      let dip = peak - rail[i]
    end
  end
  let i = i + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let ramp_us         = (t_high - t_low) * 1e6
let ramp_dip_mv     = dip * 1e3
let wake_us         = (t_wake - t_on) * 1e6
let wake_vpuf_pct   = v_wake / supply * 100
let turnon_kick_mv  = -v_min * 1e3
let bias_pj         = -q_on * supply * 1e12
if turnon_kick_mv < 0
  let turnon_kick_mv = 0
end
echo ramp_us = $&ramp_us
echo ramp_dip_mv = $&ramp_dip_mv
echo wake_us = $&wake_us
echo wake_vpuf_pct = $&wake_vpuf_pct
echo turnon_kick_mv = $&turnon_kick_mv
echo bias_pj = $&bias_pj
.endc

.end

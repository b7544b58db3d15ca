hakpuf turn-off and second power-up from a powered checkerboard
* ---------------------------------------------------------------------------
* discharge.sp    turn-off, least off time, ramp to WAKE and ramp loop
* ---------------------------------------------------------------------------

* Powered state: header fully on, HON latched, DIS and CLR low, WAKE high.
.include benches/checkerboard.ic
.ic v(vpuf)={vdd} v(hg)=0 v(dis)=0 v(clr)=0
.ic v(xramp.hon)={vdd} v(xramp.honb)=0 v(xramp.rep)={vdd}

* Schedule
* PWR falls on the edge of 30 ns and rises again on the edge that ends its
* 25th cycle low, the sequencer's least off time and the shortest discharge.
.param tclk = 20n
.param tfall = 30.5n
.param trise = {tfall + 25 * tclk}
.csparam tclk  = {tclk}
.csparam tfall = {tfall}
.csparam trise = {trise}

* Supply
VDD  vdd  0 {vdd}

* Sequencer outputs, idle except PWR
VPWR pwrs 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 0.2n} 0 {trise} 0 {trise + 0.2n} {vdd})
RPWR pwrs pwr 500
RCLK clk  0   500
RREN ren  0   500
RA0  a0   0   500
RA1  a1   0   500
RA2  a2   0   500
RA3  a3   0   500

* ---------------------------------------------------------------------------
* Macro, HG broken for the loop probe
* ---------------------------------------------------------------------------

* The blocks are connected as in cells/hakpuf.spice, except that the core's
* HG input goes through the loop probe.

xramp vdd 0 pwr hg vpuf dis clr wake hakpuf_ramp

xcore vdd 0 vpuf hgh dis clr
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ hakpuf_core

xdec vdd 0 a0 a1 a2 a3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ hakpuf_decoder

xread vdd 0 clk ren
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wlen
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hakpuf_readout

* Loop probe between the ramp's HG and the header gate, both zero in the
* transient
VI      hgh     hg      dc 0    ac 1
II      0       hg      dc 0    ac 0

* Loop operating point holds. For the AC runs the sources are set to HG and
* VPUF at a point of the second ramp. Above 1 kHz the chokes are open
* against every node of the loop.
* In the transient each choke is shorted and cut off from its node by 1e15
* ohm, which passes under 2 fA (choke_pa). A choke with the node's swing
* across it adds truncation error of its own, which cuts the time steps and
* moves the turn-off figures. The set sources hold the powered state of the
* .ic lines.
RHG     hg      hgl     1e15
LHG     hgl     hgset   1G
RHGS    hgl     hgset   1m
VHGSET  hgset   0       0
RPUF    vpuf    vpufl   1e15
LPUF    vpufl   vpufset 1G
RPUFS   vpufl   vpufset 1m
VPUFSET vpufset 0       {vdd}

* Sequencer input loads
CWAKE   wake   0 5f
CDOUT0  dout0  0 10f
CDOUT1  dout1  0 10f
CDOUT2  dout2  0 10f
CDOUT3  dout3  0 10f
CDOUT4  dout4  0 10f
CDOUT5  dout5  0 10f
CDOUT6  dout6  0 10f
CDOUT7  dout7  0 10f
CDOUT8  dout8  0 10f
CDOUT9  dout9  0 10f
CDOUT10 dout10 0 10f
CDOUT11 dout11 0 10f
CDOUT12 dout12 0 10f
CDOUT13 dout13 0 10f
CDOUT14 dout14 0 10f
CDOUT15 dout15 0 10f

.option klu

.control
* Cell nets as the extracted core names them. The schematic names them
* xr0c0.q, and the readout-schematic target runs a copy so renamed.
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcore.xr{$row}c{$column}_q) v(xcore.xr{$row}c{$column}_qb)
  end
end
save vdd pwr wake vpuf hg dis hgl vpufl
let rail = @vdd[dc]
let half = 0.5 * rail
let high = 0.9 * rail

* Turn-off, off time and ramp, up to WAKE. The cap is the sequencer's WAKE
* timeout of 256 cycles. Without WAKE the run ends there and prints no
* second-ramp figure. The ramp pauses with VPUF at one, two and three
* quarters of VDD for the loop points.
let tcap = trise + 256 * tclk
let level = 0.25 * rail
stop when time > $&trise when v(vpuf) > $&level
tran 1n $&tcap

* Each analysis makes a new plot, so the points for the AC runs below are
* kept in control lists, one entry a quarter.
set points = ( )
set gates = ( )
set reached_list = ( )
set awake_list = ( )
foreach quarter 1 2 3
  let level = $quarter * rail / 4

* A run that reached its cap has ended, and resume would start it again
  let last = length(time) - 1
  let paused = time[last] lt (tcap - 1n)
  if paused and (v(vpuf)[last] lt level)
    delete all
    stop when v(vpuf) > $&level
    resume
  end
  let last = length(time) - 1
  let point = v(vpuf)[last]
  let gate = v(hg)[last]
  let reached = (time[last] gt trise) and (point ge level)
  let awake = v(wake)[last] gt half
  set points = ( $points "$&point" )
  set gates = ( $gates "$&gate" )
  set reached_list = ( $reached_list "$&reached" )
  set awake_list = ( $awake_list "$&awake" )
end
let last = length(time) - 1
let paused = time[last] lt (tcap - 1n)
if paused
  delete all
  stop when v(wake) > $&high
  resume
end

let rail = v(vdd)[0]
let low = 0.1 * rail
let half = 0.5 * rail
let high = 0.9 * rail

* Start state held
meas tran vstart find v(vpuf) at=$&tfall > /dev/null
let start_pct = 100 * vstart / rail
echo start_pct = $&start_pct

* Turn-off, from PWR falling to the end of the off time
let tdown = 0
meas tran tdown when v(pwr)=$&half fall=1 > /dev/null
meas tran vpeak max v(vpuf) from=$&tdown to=$&trise > /dev/null
let overshoot = vpeak - rail
let peak_off_mv = 1e3 * overshoot * (overshoot gt 0)
echo peak_off_mv = $&peak_off_mv
meas tran thg when v(hg)=$&high rise=1 from=$&tdown > /dev/null
let hg_rise_ns = (thg - tdown) * 1e9
echo hg_rise_ns = $&hg_rise_ns
meas tran hgmin min v(hg) from=$&tdown to=$&trise > /dev/null
let hg_below_mv = -1e3 * hgmin * (hgmin lt 0)
echo hg_below_mv = $&hg_below_mv
meas tran tsleep when v(wake)=$&half fall=1 > /dev/null
let wake_low_ns = (tsleep - tdown) * 1e9
echo wake_low_ns = $&wake_low_ns

* Residual at the end of the off time, just before PWR rises
meas tran vresidual find v(vpuf) at=$&trise > /dev/null
echo vpuf $&vresidual > rail_off.txt
echo vdd $&rail > cells_off.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q find v(xcore.xr{$row}c{$column}_q) at=$&trise > /dev/null
    meas tran qb find v(xcore.xr{$row}c{$column}_qb) at=$&trise > /dev/null
    echo $row $column $&q $&qb >> cells_off.txt
  end
end

* Second power-up, VPUF at WAKE
let twake = 0
meas tran twake when v(wake)=$&half rise=1 from=$&trise > /dev/null
if twake gt trise
  meas tran vwake find v(vpuf) at=$&twake > /dev/null
  let wake2_vpuf_pct = 100 * vwake / rail
  echo wake2_vpuf_pct = $&wake2_vpuf_pct
else
  echo no WAKE after PWR rose
end

* Largest current into a choke branch in the transient
let choke_hg = vecmax(abs(v(hg) - v(hgl))) / 1e15
let choke_puf = vecmax(abs(v(vpuf) - v(vpufl))) / 1e15
let choke_pa = 1e12 * (choke_hg * (choke_hg ge choke_puf) + choke_puf * (choke_puf gt choke_hg))
echo choke_pa = $&choke_pa

* ---------------------------------------------------------------------------
* Ramp loop gain
* ---------------------------------------------------------------------------

* Loop gain at each point, PWR high as at the start of its waveform. Each
* analysis makes a new plot, so the running results are kept in variables.

* Chokes onto their nodes
alter rhg = 1m
alter rhgs = 1e15
alter rpuf = 1m
alter rpufs = 1e15
delete all
save v(hg) v(hgh) vi#branch
set worst = 360
set worst_hz = 0
set failed = 0
foreach quarter 1 2 3
  set point = $points[$quarter]
  set gate = $gates[$quarter]
  set reached = $reached_list[$quarter]
  set awake = $awake_list[$quarter]
  if $reached = 0
    echo VPUF did not reach $quarter quarters of VDD on the second ramp
    set failed = 1
  end
  if $awake
    echo WAKE rose before VPUF reached $quarter quarters of VDD
    set failed = 1
  end
  alter vhgset dc = $gate
  alter vpufset dc = $point

* Middlebrook's double injection, voltage then current
  alter vi ac = 1
  alter ii ac = 0
  ac dec 20 1k 10G
  let tv = -v(hg) / v(hgh)
  set voltage_plot = "$curplot"
  alter vi ac = 0
  alter ii ac = 1
  ac dec 20 1k 10G
  let ib = -vi#branch
  let ti = (1 - ib) / ib
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain = mag(loop)
  let phase = cph(loop) * 180 / pi
  let hz = real(frequency)

* Each fall of the loop gain through 1, interpolated in log frequency
  let n = length(hz)
  let crossings = 0
  let i = 1
  while i lt n
    if (gain[i - 1] ge 1) and (gain[i] lt 1)
      let step = log10(gain[i - 1]) / (log10(gain[i - 1]) - log10(gain[i]))
      let f = hz[i - 1] * (hz[i] / hz[i - 1]) ^ step
      let margin = 180 + phase[i - 1] + step * (phase[i] - phase[i - 1])
      echo VPUF $point V, HG $gate V: unity gain at $&f Hz, margin $&margin deg
      if margin lt $worst
        set worst = "$&margin"
        set worst_hz = "$&f"
      end
      let crossings = crossings + 1
    end
    let i = i + 1
  end
* A loop whose gain stays under 1 over the whole band cannot ring, so that
* point needs no margin. This happens at fs early in the ramp and at sf and
* fs near its top, where the header leaves saturation.
  if crossings eq 0
    if gain[0] lt 1
      echo VPUF $point V, HG $gate V: loop gain under 1 from 1 kHz to 10 GHz
    else
      echo no fall through unity gain from 1 kHz to 10 GHz at VPUF = $point V
      set failed = 1
    end
  end
  if gain[n - 1] ge 1
    echo loop gain still above 1 at 10 GHz at VPUF = $point V
    set failed = 1
  end
end

* A point that could not be judged prints no margin, which fails the row,
* and so does a ramp on which the loop gain never reached 1.
if $worst = 360
  echo no point of the ramp reached unity loop gain
  set failed = 1
end
if $failed eq 0
  let phase_margin_deg = $worst
  let unity_gain_mhz = $worst_hz / 1e6
  echo phase_margin_deg = $&phase_margin_deg
  echo unity_gain_mhz = $&unity_gain_mhz
end
.endc

.end

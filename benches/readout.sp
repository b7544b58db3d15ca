hakpuf power-up and readout of the whole macro
* ---------------------------------------------------------------------------
* readout.sp    power-up, 16 word reads, turn-off and second ramp
* ---------------------------------------------------------------------------

.include cells/hakpuf.spice

* Schedule
* CLK rises at 10 ns + k * 20 ns. PWR rises at 110 ns. Reads start at the
* edge of 2210 ns, about 280 ns after the slowest WAKE of the corners, and
* PWR falls at the edge after the last word. It rises again 1 us later, and
* the run ends at the second WAKE. CLK runs only from 3 cycles before the
* first read to 2 cycles after the last, because every clock edge cuts the
* time step of the whole array: with CLK running through the ramp a run took
* over 17 minutes of CPU at tt. The energy of the cycles outside that span
* is measured in a short run and added.
.param tclk   = 20n
.param tpwr   = 110.5n
.param tfirst = 2210n
.param tstart = {tfirst - 3 * tclk}
.param tlast  = {tfirst + 16 * tclk}
.param cycles = 22
.param toff   = {tlast + 0.5n}
.param tagain = {toff + 1u}
.csparam tpwr   = {tpwr}
.csparam tclk   = {tclk}
.csparam tstart = {tstart}
.csparam tfirst = {tfirst}
.csparam tlast  = {tlast}
.csparam cycles = {cycles}
.csparam toff   = {toff}
.csparam tagain = {tagain}

* Supply
VDD vdd 0 {vdd}

* Simulator temperature as a voltage, read by the control block only
BTEMP celsius 0 V = temper

* Clock and sequencer outputs
VCLK  clks  0 pulse(0 {vdd} {tstart} 0.2n 0.2n 9.8n 20n)
RCLK  clks  clk  500
VPWR  pwrs  0 pwl(0 0 {tpwr} 0 {tpwr + 0.2n} {vdd} {toff} {vdd} {toff + 0.2n} 0 {tagain} 0 {tagain + 0.2n} {vdd})
RPWR  pwrs  pwr  500
VREN  rens  0 pwl(0 0 {tfirst + 0.5n} 0 {tfirst + 0.7n} {vdd} {tlast + 0.5n} {vdd} {tlast + 0.7n} 0)
RREN  rens  ren  500

* Word address counter, back at word 0 after the last read
VA0 a0s 0 pulse(0 {vdd} {tfirst + 0.5n + 1 * tclk} 0.2n 0.2n {1 * tclk - 0.2n} {2 * tclk} 8)
VA1 a1s 0 pulse(0 {vdd} {tfirst + 0.5n + 2 * tclk} 0.2n 0.2n {2 * tclk - 0.2n} {4 * tclk} 4)
VA2 a2s 0 pulse(0 {vdd} {tfirst + 0.5n + 4 * tclk} 0.2n 0.2n {4 * tclk - 0.2n} {8 * tclk} 2)
VA3 a3s 0 pulse(0 {vdd} {tfirst + 0.5n + 8 * tclk} 0.2n 0.2n {8 * tclk - 0.2n} {16 * tclk} 1)
RA0 a0s a0 500
RA1 a1s a1 500
RA2 a2s a2 500
RA3 a3s a3 500

* Macro
xmacro vdd 0 clk pwr ren a0 a1 a2 a3 wake
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hakpuf

* Sequencer input loads, flip-flop and wire
CWAKE  wake   0 5f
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
    save v(xmacro.xcore.xr{$row}c{$column}_q) v(xmacro.xcore.xr{$row}c{$column}_qb)
  end
  save v(dout{$row})
end
save vdd pwr wake xmacro.vpuf xmacro.dis xmacro.hg xmacro.wl0 vdd#branch celsius
let rail = @vdd[dc]

* The energy window, PWR rising to 500 ns after PWR falls, is judged at the
* typical corner only (1.8 V, 25 C), so the short runs for the clock's own
* energy are made there alone.
op
let celsius = v(celsius)
let typical = (abs(rail - 1.8) lt 1m) and (abs(celsius - 25) lt 0.01)
set typical = "$&typical"

* Idle clock energy per cycle, at the typical corner with the energy row
* The clock reaches only the phase generator, which REN holds idle and which
* sees neither PWR nor VPUF, so the cycle is measured with PWR low. Two short
* runs, with CLK held low and with CLK from 10 ns, share the same start from
* the operating point, so their difference over cycles 2 to 5 is the clock's
* own charge.
if $typical
  alter @vclk[pulse] = [ 0 0 10n 0.2n 0.2n 9.8n 20n ]
  tran 1n 110n
  meas tran qidle integ vdd#branch from=30n to=110n > /dev/null
  set qidle = "$&qidle"
  alter @vclk[pulse] = [ 0 $&rail 10n 0.2n 0.2n 9.8n 20n ]
  tran 1n 110n
  meas tran qclock integ vdd#branch from=30n to=110n > /dev/null
  let cycle_pj = -(qclock - $qidle) * @vdd[dc] * 1e12 / 4
  echo clock_cycle_pj = $&cycle_pj
  set cycle_pj = "$&cycle_pj"
end

* Main run, up to the second WAKE, or 5 us after the second PWR edge if that
* WAKE never comes (the WAKE measures then fail the run)
let half = 0.5 * rail
let high = 0.9 * rail
let tcap = tagain + 5u
alter @vclk[pulse] = [ 0 $&rail $&tstart 0.2n 0.2n 9.8n 20n $&cycles ]
stop when time > $&tagain when v(wake) > $&high
tran 1n $&tcap

* Levels and windows in the plot of the main run
let rail = v(vdd)[0]
let low = 0.1 * rail
let half = 0.5 * rail
let high = 0.9 * rail
let tenergy = tlast + 510n

* Energy from PWR rising to 500 ns after PWR falls. The clock runs in the
* simulation for its 22 cycles only, so the idle cycles before and after
* them are added at the energy per cycle of the short run.
if $typical
  meas tran charge integ vdd#branch from=$&tpwr to=$&tenergy > /dev/null
  let energy_run_pj = -charge * rail * 1e12
  let idle_cycles = (tenergy - tpwr) / tclk - cycles
  let energy_clock_pj = $cycle_pj * idle_cycles
  let energy_pj = energy_run_pj + energy_clock_pj
  echo energy_pj = $&energy_pj
  echo energy_run_pj = $&energy_run_pj
  echo energy_clock_pj = $&energy_clock_pj
end

* Ramp
meas tran ramp trig v(xmacro.vpuf) val=$&low rise=1 targ v(xmacro.vpuf) val=$&high rise=1 > /dev/null
let ramp_us = ramp * 1e6
echo ramp_us = $&ramp_us
meas tran ton when v(pwr)=$&half rise=1 > /dev/null
meas tran twake when v(wake)=$&half rise=1 > /dev/null
let wake_us = (twake - tpwr) * 1e6
let wake_lead_ns = (tfirst - twake) * 1e9
echo wake_us = $&wake_us
echo wake_lead_ns = $&wake_lead_ns
meas tran vmin min v(xmacro.vpuf) from=$&ton to=$&twake > /dev/null
let turnon_kick_mv = -1e3 * vmin * (vmin lt 0)
echo turnon_kick_mv = $&turnon_kick_mv

* Rail at the first word line
meas tran tword when v(xmacro.wl0)=$&half rise=1 > /dev/null
meas tran vword find v(xmacro.vpuf) at=$&tword > /dev/null
let vpuf_first_wl_pct = 100 * vword / rail
echo vpuf_first_wl_pct = $&vpuf_first_wl_pct

* Turn-off, over 500 ns from PWR falling
meas tran tfall when v(pwr)=$&half fall=1 > /dev/null
let twindow = tfall + 500n
meas tran vpeak max v(xmacro.vpuf) from=$&tfall to=$&twindow > /dev/null
let overshoot = vpeak - rail
let peak_off_mv = 1e3 * overshoot * (overshoot gt 0)
echo peak_off_mv = $&peak_off_mv
meas tran thg when v(xmacro.hg)=$&high rise=1 from=$&tfall > /dev/null
let hg_rise_ns = (thg - tfall) * 1e9
echo hg_rise_ns = $&hg_rise_ns
meas tran hgmin min v(xmacro.hg) from=$&tfall to=$&twindow > /dev/null
let hg_below_mv = -1e3 * hgmin * (hgmin lt 0)
echo hg_below_mv = $&hg_below_mv
meas tran tsleep when v(wake)=$&half fall=1 > /dev/null
let wake_low_ns = (tsleep - tfall) * 1e9
echo wake_low_ns = $&wake_low_ns

* Second power-up, 1 us after the first falls
meas tran twake2 when v(wake)=$&half rise=2 > /dev/null
meas tran vwake2 find v(xmacro.vpuf) at=$&twake2 > /dev/null
let wake2_vpuf_pct = 100 * vwake2 / rail
echo wake2_vpuf_pct = $&wake2_vpuf_pct

* Settled cells before turn-off
let tcells = tlast - 1e-9
echo vdd $&rail > cells.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q find v(xmacro.xcore.xr{$row}c{$column}_q) at=$&tcells > /dev/null
    meas tran qb find v(xmacro.xcore.xr{$row}c{$column}_qb) at=$&tcells > /dev/null
    echo $row $column $&q $&qb >> cells.txt
  end
end

* Outputs, 5 ns after the edge that closes each word's latch
echo vdd $&rail > dout.txt
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tsample = tfirst + ($word + 1) * tclk + 5e-9
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran out find v(dout{$bit}) at=$&tsample > /dev/null
    echo $word $bit $&out >> dout.txt
  end
end

wrdata rail.txt v(pwr) v(xmacro.dis) v(xmacro.vpuf) v(wake)
wrdata hg.txt v(xmacro.hg)
.endc

.end

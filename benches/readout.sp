hakpuf power-up and readout of the whole macro
* ---------------------------------------------------------------------------
* readout.sp    power-up, 16 word reads and the turn-off edge
* ---------------------------------------------------------------------------

.include cells/hakpuf.spice

* Schedule
* The sequencer's CLK rises at 10 ns + k * 20 ns and PWR rises on the edge of
* 110 ns. The run stops at WAKE, the read schedule is computed from the
* measured WAKE and written into the sources, and the run resumes. Word 0 is
* launched on the 10th rising edge after WAKE (two synchroniser cycles and
* eight settling cycles), and PWR falls on the edge that samples word 15.
* A and REN change 0.5 ns after their edge, the earliest that a flop
* launches, to test the macro's hold margins at their worst.
*
* CLK runs only from 1 cycle before the first read to the edge that
* samples the last word, because every clock edge cuts the time step of the
* whole array, and REN holds the phase generator idle outside the reads. The
* energy of the cycles outside that span is measured in a short run and
* added. The run ends 50 ns after PWR falls, or at the end of the energy
* window at the typical corner.
.param tclk = 20n
.param tpwr = 110.5n
.csparam tpwr = {tpwr}
.csparam tclk = {tclk}

* Supply
VDD vdd 0 {vdd}

* Simulator temperature as a voltage, read by the control block only
BTEMP celsius 0 V = temper

* Clock and sequencer outputs
* The scheduled sources start as DC and get their waveforms at WAKE. A
* source that starts with a waveform keeps the breakpoint it had pending,
* so its new edges would not be breakpoints. PWR falls through a source of
* its own in series for the same reason, and the idle clock of the short
* runs is one more source in series.
VCLK  clks  clki dc 0
VIDLE clki  0    dc 0
RCLK  clks  clk  500
VPWR  pwrs  pwro pwl(0 0 {tpwr} 0 {tpwr + 0.2n} {vdd})
VOFF  pwro  0    dc 0
RPWR  pwrs  pwr  500
VREN  rens  0    dc 0
RREN  rens  ren  500

* Word address counter, back at word 0 after the last read
VA0 a0s 0 dc 0
VA1 a1s 0 dc 0
VA2 a2s 0 dc 0
VA3 a3s 0 dc 0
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
save vdd pwr ren clk wake xmacro.vpuf xmacro.dis xmacro.hg xmacro.wl0 vdd#branch celsius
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
  alter @vidle[pulse] = [ 0 0 10n 0.2n 0.2n 9.8n 20n ]
  tran 1n 110n
  meas tran qidle integ vdd#branch from=30n to=110n > /dev/null
  set qidle = "$&qidle"
  alter @vidle[pulse] = [ 0 $&rail 10n 0.2n 0.2n 9.8n 20n ]
  tran 1n 110n
  meas tran qclock integ vdd#branch from=30n to=110n > /dev/null
  let cycle_pj = -(qclock - $qidle) * @vdd[dc] * 1e12 / 4
  echo clock_cycle_pj = $&cycle_pj
  set cycle_pj = "$&cycle_pj"
  alter @vidle[pulse] = [ 0 0 1 0.2n 0.2n 9.8n 20n ]
end

* Power-up to WAKE
* The cap is the sequencer's WAKE timeout of 256 cycles with room for the
* reads. Without WAKE the run ends there and prints no figure.
let half = 0.5 * rail
let high = 0.9 * rail
let tcap = tpwr + 256 * tclk + 1u
stop when v(wake) > $&high
tran 1n $&tcap

* Levels and windows in the plot of the main run
let rail = v(vdd)[0]
let low = 0.1 * rail
let half = 0.5 * rail
let high = 0.9 * rail
let twake = 0
meas tran twake when v(wake)=$&half rise=1 > /dev/null
let woke = twake gt tpwr
set woke = "$&woke"
set on_schedule = 0

if $woke

* Read schedule from the measured WAKE
  let first_edge = floor((twake - 10n) / tclk) + 1
  let tfirst = 10n + (first_edge + 9) * tclk
  let tstart = tfirst - tclk
  let tlast = tfirst + 16 * tclk
  let cycles = (tlast - tstart) / tclk + 1
  let toff = tlast + 0.5n
  let tenergy = tlast + 510n
  let tend = toff + 50n
  if $typical
    let tend = tenergy + 1n
  end

  let launch = tfirst + 0.5n
  let ren_high = launch + 0.2n
  let ren_low = tlast + 0.5n
  let ren_off = ren_low + 0.2n
  let pwr_off = toff + 0.2n
  let fall = -rail
  alter @vclk[pulse] = [ 0 $&rail $&tstart 0.2n 0.2n 9.8n 20n $&cycles ]
  alter @vren[pwl] = [ 0 0 $&launch 0 $&ren_high $&rail $&ren_low $&rail $&ren_off 0 ]
  alter @voff[pwl] = [ 0 0 $&toff 0 $&pwr_off $&fall ]

* Address bit n toggles every 2^n words from word 2^n
  foreach bit 0 1 2 3
    let words = 2 ^ $bit
    let delay = launch + words * tclk
    let width = words * tclk - 0.2n
    let period = 2 * words * tclk
    let count = 8 / words
    alter @va{$bit}[pulse] = [ 0 $&rail $&delay 0.2n 0.2n $&width $&period $&count ]
  end

* Reads and turn-off
* delete all drops the WAKE stop, which would halt the run again at once,
* and with it the save list, which the running analysis has already taken.
  delete all
  stop when time > $&tend
  resume

* Schedule check
* An edge that is not a breakpoint lands up to a time step off its time,
* so every dump below waits on REN and PWR within 0.2 ns of the schedule.
  let tren = 0
  let tfall = 0
  meas tran tren when v(ren)=$&half rise=1 > /dev/null
  meas tran tfall when v(pwr)=$&half fall=1 > /dev/null
  let ren_ns = tren * 1e9
  let ren_plan_ns = (launch + 0.1n) * 1e9
  let fall_ns = tfall * 1e9
  let fall_plan_ns = (toff + 0.1n) * 1e9
  echo REN rises at $&ren_ns ns against $&ren_plan_ns ns scheduled
  echo PWR falls at $&fall_ns ns against $&fall_plan_ns ns scheduled
  let on_schedule = (abs(tren - launch - 0.1n) lt 0.2n) and (abs(tfall - toff - 0.1n) lt 0.2n)
  set on_schedule = "$&on_schedule"
end

if $woke and $on_schedule

* Energy from PWR rising to 500 ns after PWR falls. The clock runs in the
* simulation for its own cycles only, so the idle cycles before and after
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
  let wake_us = (twake - tpwr) * 1e6
  echo wake_us = $&wake_us
  meas tran vmin min v(xmacro.vpuf) from=$&ton to=$&twake > /dev/null
  let turnon_kick_mv = -1e3 * vmin * (vmin lt 0)
  echo turnon_kick_mv = $&turnon_kick_mv

* WAKE ahead of the edge that samples word 0, the 3rd edge of the clock
  let tsample0 = 0
  meas tran tsample0 when v(clk)=$&half rise=3 > /dev/null
  let wake_lead_ns = (tsample0 - twake) * 1e9
  echo wake_lead_ns = $&wake_lead_ns

* Rail at the first word line
  meas tran tword when v(xmacro.wl0)=$&half rise=1 > /dev/null
  meas tran vword find v(xmacro.vpuf) at=$&tword > /dev/null
  let vpuf_first_wl_pct = 100 * vword / rail
  echo vpuf_first_wl_pct = $&vpuf_first_wl_pct

* Moment every cell has resolved
* The smallest |Q - QB| of the array crosses half the supply, and the dump
* holds the first time point after that crossing, with each cell's lowest
* and highest Q - QB from there to the last read.
  let tcells = tlast - 1n
  let points = length(time)
  let split = 0 * time + 2 * rail
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let cell = abs(v(xmacro.xcore.xr{$row}c{$column}_q) - v(xmacro.xcore.xr{$row}c{$column}_qb))
      let split = split * (cell ge split) + cell * (cell lt split)
    end
  end
  let tresolved = 0
  meas tran tresolved when split=$&half rise=1 > /dev/null
  let first = floor(points - mean(time ge tresolved) * points + 0.5)
  let last = floor(mean(time le tcells) * points + 0.5) - 1
  if (tresolved gt tpwr) and (first lt last)
    let resolved_ns = (time[first] - ton) * 1e9
    echo resolved_ns = $&resolved_ns
    echo vdd $&rail > cells_resolved.txt
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let q = v(xmacro.xcore.xr{$row}c{$column}_q)
        let qb = v(xmacro.xcore.xr{$row}c{$column}_qb)
        let difference = q - qb
        let after = difference[first,last]
        let lowest = vecmin(after)
        let highest = vecmax(after)
        let qfirst = q[first]
        let qbfirst = qb[first]
        echo $row $column $&qfirst $&qbfirst $&lowest $&highest >> cells_resolved.txt
      end
    end
  else
    echo the array has not resolved before the last read
  end

* Settled cells at the last read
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
else
  echo no WAKE, or the read schedule did not take effect
end
.endc

.end

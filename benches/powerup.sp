hakpuf power-up at three supplies
* ---------------------------------------------------------------------------
* powerup.sp    ones fraction and supply distance of one macro
* ---------------------------------------------------------------------------

.include cells/hakpuf.spice

* Supply
VDD  vdd  0 {vdd}

* Sequencer outputs, idle except PWR. The operating point is the idle
* state, so PWR rises at 10 ns.
VPWR pwrs 0 pwl 0 0 10n 0 10.2n {vdd}
RPWR pwrs pwr 500
RCLK clk  0   500
RREN ren  0   500
RA0  a0   0   500
RA1  a1   0   500
RA2  a2   0   500
RA3  a3   0   500

* Macro
xmacro vdd 0 clk pwr ren a0 a1 a2 a3 wake
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hakpuf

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

* Resolved cells, placed after every device to keep the mismatch draw
.include benches/resolved.inc

.option klu

.control

* Supply sweep
foreach supply 1.62 1.80 1.98
  alterparam vdd = $supply
  reset

* Both reset and delete drop the save list, so it is given again for every run.
  delete all
  * Cell nets as the extracted core names them. The schematic names them
  * xr0c0.q, and the readout-schematic target runs a copy so renamed.
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xmacro.xcore.xr{$row}c{$column}_q) v(xmacro.xcore.xr{$row}c{$column}_qb)
    end
  end
  save vdd wake resolved xmacro.clr xmacro.vpuf

* Run until every cell has resolved (|Q - QB| past half the supply), or else
* to WAKE and 10 cycles on, where the sequencer reads. The counter is taken
* at the last Newton iterate, so each stop is confirmed on the stored point
* and the run goes on a point at a time until they agree. Without WAKE by
* 5 us no dump is written, so the post script fails the run.
  let half = $supply / 2
  let tread = 5e-6
  let waking = 0
  let open = 256
  stop when v(resolved) > 255.5
  stop when v(wake) > $&half
  tran 1n 5u
  repeat 100
    let last = length(time) - 1
    let rail = v(vdd)[last]
    let open = 0
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let split = v(xmacro.xcore.xr{$row}c{$column}_q)[last] - v(xmacro.xcore.xr{$row}c{$column}_qb)[last]
        if abs(split) le rail / 2
          let open = open + 1
        end
      end
    end
    if open eq 0
      break
    end
    if time[last] ge tread
      break
    end
    if time[last] ge 4.999e-6
      break
    end
    if waking eq 0
      if v(wake)[last] gt half
        let waking = 1
        let tread = time[last] + 200n
      end
    end
    delete all
    stop when v(resolved) > 255.5
    if waking eq 0
      stop when v(wake) > $&half
    else
      stop when time > $&tread
    end
    resume
  end

  let dump = waking
  if open eq 0
    let dump = 1
  end
  if dump eq 1
    let last = length(time) - 1
    let rail = v(vdd)[last]
    let tend = time[last]
    echo power-up ended at $&tend s with $&open cells unresolved
    echo vdd $&rail > cells_{$supply}.txt
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let q = v(xmacro.xcore.xr{$row}c{$column}_q)[last]
        let qb = v(xmacro.xcore.xr{$row}c{$column}_qb)[last]
        echo $row $column $&q $&qb >> cells_{$supply}.txt
      end
    end
  else
    echo no WAKE by 5 us at vdd = $supply
  end

* Clamp release
* VPUF and the largest |Q - QB| of any cell at the first point with CLR at or
* below 5 % of the supply. The run ends before PWR falls, so CLR falls once
* and the points before the release are a prefix of the run.
  let holding = v(xmacro.clr) gt 0.05 * v(vdd)
  let moment = mean(holding) * length(holding)
  let vrelease = v(xmacro.vpuf)[moment]
  let split = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let cell = abs(v(xmacro.xcore.xr{$row}c{$column}_q)[moment] - v(xmacro.xcore.xr{$row}c{$column}_qb)[moment])
      if cell gt split
        let split = cell
      end
    end
  end
  echo release $&vrelease $&split > release_{$supply}.txt
end
.endc

.end

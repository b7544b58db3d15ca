hakpuf power-up of two macros
* ---------------------------------------------------------------------------
* uniqueness.sp    between-class distance of two dies in one draw
* ---------------------------------------------------------------------------

.include cells/hakpuf.spice

* Supply
VDD  vdd  0 {vdd}

* Sequencer outputs, idle except PWR. The operating point is the idle
* state, so PWR rises at 10 ns.
VPWR  pwrs 0 pwl 0 0 10n 0 10.2n {vdd}
RPWR1 pwrs pwr1 500
RPWR2 pwrs pwr2 500
RCLK1 clk1 0 500
RREN1 ren1 0 500
RA0D1 a0_1 0 500
RA1D1 a1_1 0 500
RA2D1 a2_1 0 500
RA3D1 a3_1 0 500
RCLK2 clk2 0 500
RREN2 ren2 0 500
RA0D2 a0_2 0 500
RA1D2 a1_2 0 500
RA2D2 a2_2 0 500
RA3D2 a3_2 0 500

* Macros
xmacro1 vdd 0 clk1 pwr1 ren1 a0_1 a1_1 a2_1 a3_1 wake1
+ dout1_0 dout1_1 dout1_2 dout1_3 dout1_4 dout1_5 dout1_6 dout1_7
+ dout1_8 dout1_9 dout1_10 dout1_11 dout1_12 dout1_13 dout1_14 dout1_15
+ hakpuf
xmacro2 vdd 0 clk2 pwr2 ren2 a0_2 a1_2 a2_2 a3_2 wake2
+ dout2_0 dout2_1 dout2_2 dout2_3 dout2_4 dout2_5 dout2_6 dout2_7
+ dout2_8 dout2_9 dout2_10 dout2_11 dout2_12 dout2_13 dout2_14 dout2_15
+ hakpuf

* Sequencer input loads
CWAKE1    wake1    0 5f
CDOUT1_0 dout1_0 0 10f
CDOUT1_1 dout1_1 0 10f
CDOUT1_2 dout1_2 0 10f
CDOUT1_3 dout1_3 0 10f
CDOUT1_4 dout1_4 0 10f
CDOUT1_5 dout1_5 0 10f
CDOUT1_6 dout1_6 0 10f
CDOUT1_7 dout1_7 0 10f
CDOUT1_8 dout1_8 0 10f
CDOUT1_9 dout1_9 0 10f
CDOUT1_10 dout1_10 0 10f
CDOUT1_11 dout1_11 0 10f
CDOUT1_12 dout1_12 0 10f
CDOUT1_13 dout1_13 0 10f
CDOUT1_14 dout1_14 0 10f
CDOUT1_15 dout1_15 0 10f
CWAKE2    wake2    0 5f
CDOUT2_0 dout2_0 0 10f
CDOUT2_1 dout2_1 0 10f
CDOUT2_2 dout2_2 0 10f
CDOUT2_3 dout2_3 0 10f
CDOUT2_4 dout2_4 0 10f
CDOUT2_5 dout2_5 0 10f
CDOUT2_6 dout2_6 0 10f
CDOUT2_7 dout2_7 0 10f
CDOUT2_8 dout2_8 0 10f
CDOUT2_9 dout2_9 0 10f
CDOUT2_10 dout2_10 0 10f
CDOUT2_11 dout2_11 0 10f
CDOUT2_12 dout2_12 0 10f
CDOUT2_13 dout2_13 0 10f
CDOUT2_14 dout2_14 0 10f
CDOUT2_15 dout2_15 0 10f

* Resolved cells of both dies, placed after every device to keep the
* mismatch draw
.include benches/resolved_dies.inc

.option klu

.control
* Cell nets as the extracted core names them. The schematic names them
* xr0c0.q, and the readout-schematic target runs a copy so renamed.
foreach die 1 2
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xmacro{$die}.xcore.xr{$row}c{$column}_q) v(xmacro{$die}.xcore.xr{$row}c{$column}_qb)
    end
  end
end
save vdd wake1 wake2 resolved

* Run until every cell of both dies has resolved (|Q - QB| past half the
* supply), or else until both macros have raised WAKE and 10 cycles on,
* where the sequencer reads. The counter is taken at the last Newton
* iterate, so each stop is confirmed on the stored point and the run goes on
* a point at a time until they agree. Without WAKE from both by 5 us no dump
* is written, so the post script fails the run.
let half = @vdd[dc] / 2
let tread = 5e-6
let waking = 0
let open = 512
stop when v(resolved) > 511.5
stop when v(wake1) > $&half
stop when v(wake2) > $&half
tran 1n 5u
repeat 100
  let last = length(time) - 1
  let rail = v(vdd)[last]
  let open = 0
  foreach die 1 2
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let split = v(xmacro{$die}.xcore.xr{$row}c{$column}_q)[last] - v(xmacro{$die}.xcore.xr{$row}c{$column}_qb)[last]
        if abs(split) le rail / 2
          let open = open + 1
        end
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
    if v(wake1)[last] gt half
      if v(wake2)[last] gt half
        let waking = 1
        let tread = time[last] + 200n
      end
    end
  end
  delete all
  stop when v(resolved) > 511.5
  if waking eq 0
    if v(wake1)[last] le half
      stop when v(wake1) > $&half
    end
    if v(wake2)[last] le half
      stop when v(wake2) > $&half
    end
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
  foreach die 1 2
    echo vdd $&rail > cells_die{$die}.txt
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let q = v(xmacro{$die}.xcore.xr{$row}c{$column}_q)[last]
        let qb = v(xmacro{$die}.xcore.xr{$row}c{$column}_qb)[last]
        echo $row $column $&q $&qb >> cells_die{$die}.txt
      end
    end
  end
else
  echo no WAKE from both macros by 5 us
end
.endc

.end

hakpuf turn-off and second power-up from a powered checkerboard
* ---------------------------------------------------------------------------
* discharge.sp    turn-off, least off time and ramp to WAKE
* ---------------------------------------------------------------------------

.include cells/hakpuf.spice

* Powered state: header fully on, HON latched, DIS low, WAKE high.
.include benches/checkerboard.ic
.ic v(xmacro.vpuf)={vdd} v(xmacro.hg)=0 v(xmacro.dis)=0
.ic v(xmacro.xramp.hon)={vdd} v(xmacro.xramp.honb)=0 v(xmacro.xramp.rep)={vdd}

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

.option klu

.control
* Cell nets as the extracted core names them. The schematic names them
* xr0c0.q, and the readout-schematic target runs a copy so renamed.
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xmacro.xcore.xr{$row}c{$column}_q) v(xmacro.xcore.xr{$row}c{$column}_qb)
  end
end
save vdd pwr wake xmacro.vpuf xmacro.hg xmacro.dis
let rail = @vdd[dc]
let half = 0.5 * rail
let high = 0.9 * rail

* Turn-off, off time and ramp, up to WAKE. The cap is the sequencer's WAKE
* timeout of 256 cycles. Without WAKE the run ends there and prints no
* second-ramp figure.
let tcap = trise + 256 * tclk
stop when time > $&trise when v(wake) > $&high
tran 1n $&tcap

let rail = v(vdd)[0]
let low = 0.1 * rail
let half = 0.5 * rail
let high = 0.9 * rail

* Start state held
meas tran vstart find v(xmacro.vpuf) at=$&tfall > /dev/null
let start_pct = 100 * vstart / rail
echo start_pct = $&start_pct

* Turn-off, from PWR falling to the end of the off time
let tdown = 0
meas tran tdown when v(pwr)=$&half fall=1 > /dev/null
meas tran vpeak max v(xmacro.vpuf) from=$&tdown to=$&trise > /dev/null
let overshoot = vpeak - rail
let peak_off_mv = 1e3 * overshoot * (overshoot gt 0)
echo peak_off_mv = $&peak_off_mv
meas tran thg when v(xmacro.hg)=$&high rise=1 from=$&tdown > /dev/null
let hg_rise_ns = (thg - tdown) * 1e9
echo hg_rise_ns = $&hg_rise_ns
meas tran hgmin min v(xmacro.hg) from=$&tdown to=$&trise > /dev/null
let hg_below_mv = -1e3 * hgmin * (hgmin lt 0)
echo hg_below_mv = $&hg_below_mv
meas tran tsleep when v(wake)=$&half fall=1 > /dev/null
let wake_low_ns = (tsleep - tdown) * 1e9
echo wake_low_ns = $&wake_low_ns

* Residual at the end of the off time, just before PWR rises
meas tran vpuf find v(xmacro.vpuf) at=$&trise > /dev/null
echo vpuf $&vpuf > rail_off.txt
echo vdd $&rail > cells_off.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q find v(xmacro.xcore.xr{$row}c{$column}_q) at=$&trise > /dev/null
    meas tran qb find v(xmacro.xcore.xr{$row}c{$column}_qb) at=$&trise > /dev/null
    echo $row $column $&q $&qb >> cells_off.txt
  end
end

* Second power-up, VPUF at WAKE
let twake = 0
meas tran twake when v(wake)=$&half rise=1 from=$&trise > /dev/null
if twake gt trise
  meas tran vwake find v(xmacro.vpuf) at=$&twake > /dev/null
  let wake2_vpuf_pct = 100 * vwake / rail
  echo wake2_vpuf_pct = $&wake2_vpuf_pct
else
  echo no WAKE after PWR rose
end
.endc

.end

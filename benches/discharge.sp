hakpuf discharge from a powered checkerboard
* ---------------------------------------------------------------------------
* discharge.sp    rail and storage nodes 500 ns after PWR falls
* ---------------------------------------------------------------------------

.include cells/hakpuf.spice

* Powered state: header fully on, HON latched, DIS low, WAKE high.
.include benches/checkerboard.ic
.ic v(xmacro.vpuf)={vdd} v(xmacro.hg)=0 v(xmacro.dis)=0
.ic v(xmacro.xramp.hon)={vdd} v(xmacro.xramp.honb)=0 v(xmacro.xramp.rep)={vdd}

* Supply
VDD  vdd  0 {vdd}

* Sequencer outputs, idle except PWR
VPWR pwrs 0 pwl 0 {vdd} 15n {vdd} 15.2n 0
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
save vdd xmacro.vpuf xmacro.hg

tran 1n 515n
let last = length(time) - 1
let rail = v(vdd)[last]

* Start state held
meas tran vstart find v(xmacro.vpuf) at=14n > /dev/null
let start_pct = 100 * vstart / rail
echo start_pct = $&start_pct

* Turn-off overshoot
meas tran vpeak max v(xmacro.vpuf) from=15n to=515n > /dev/null
let overshoot = vpeak - rail
let peak_off_mv = 1e3 * overshoot * (overshoot gt 0)
echo peak_off_mv = $&peak_off_mv

* Residual
let vpuf = v(xmacro.vpuf)[last]
echo vpuf $&vpuf > rail_off.txt
echo vdd $&rail > cells_off.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(xmacro.xcore.xr{$row}c{$column}_q)[last]
    let qb = v(xmacro.xcore.xr{$row}c{$column}_qb)[last]
    echo $row $column $&q $&qb >> cells_off.txt
  end
end
.endc

.end

hakpuf cell offset on the tied ramp

* ---------------------------------------------------------------------------
* cell_ramp.sp    tied-ramp offsets and free power-up of 64 cells
* ---------------------------------------------------------------------------

* Supply and PWR
VDD   vdd  0 {vdd}
VPWR  pwrs 0 pwl 0 0 100n 0 100.2n {vdd}
RPWR  pwrs pwr 500

* Ramp driver, header and rail discharge as in hakpuf_core
xramp vdd 0 pwr hg vpuf dis clr wake hakpuf_ramp
XMPH  vpuf hg  vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMND  vpuf dis 0   0   sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* Wire loads estimated before the core was drawn; the model bench takes the
* extracted core's instead.
CWVPUF vpuf 0 107.5f
CWCLR  clr  0 99.8f
CWCV   clr  vpuf 72f   $ CLR to VPUF, which NEUT in hakpuf_ramp cancels
CWAKE  wake 0 5f

* Level of WAKE that ends the free power-up
.csparam wake_stop = {0.9 * vdd}

* Word lines held low by idle drivers, bitlines by idle precharge devices
RWL0  wl0  0 1k
RWL1  wl1  0 1k
RWL2  wl2  0 1k
RWL3  wl3  0 1k
RWL4  wl4  0 1k
RWL5  wl5  0 1k
RWL6  wl6  0 1k
RWL7  wl7  0 1k
RWL8  wl8  0 1k
RWL9  wl9  0 1k
RWL10 wl10 0 1k
RWL11 wl11 0 1k
RWL12 wl12 0 1k
RWL13 wl13 0 1k
RWL14 wl14 0 1k
RWL15 wl15 0 1k
CWWL0  wl0  0 12.5f
CWWL1  wl1  0 12.5f
CWWL2  wl2  0 12.5f
CWWL3  wl3  0 12.5f
CWWL4  wl4  0 12.5f
CWWL5  wl5  0 12.5f
CWWL6  wl6  0 12.5f
CWWL7  wl7  0 12.5f
CWWL8  wl8  0 12.5f
CWWL9  wl9  0 12.5f
CWWL10 wl10 0 12.5f
CWWL11 wl11 0 12.5f
CWWL12 wl12 0 12.5f
CWWL13 wl13 0 12.5f
CWWL14 wl14 0 12.5f
CWWL15 wl15 0 12.5f
RRBL0  rbl0  vdd 2k
RRBL1  rbl1  vdd 2k
RRBL2  rbl2  vdd 2k
RRBL3  rbl3  vdd 2k
RRBL4  rbl4  vdd 2k
RRBL5  rbl5  vdd 2k
RRBL6  rbl6  vdd 2k
RRBL7  rbl7  vdd 2k
RRBL8  rbl8  vdd 2k
RRBL9  rbl9  vdd 2k
RRBL10 rbl10 vdd 2k
RRBL11 rbl11 vdd 2k
RRBL12 rbl12 vdd 2k
RRBL13 rbl13 vdd 2k
RRBL14 rbl14 vdd 2k
RRBL15 rbl15 vdd 2k
CWRBL0  rbl0  0 8.6f
CWRBL1  rbl1  0 8.6f
CWRBL2  rbl2  0 8.6f
CWRBL3  rbl3  0 8.6f
CWRBL4  rbl4  0 8.6f
CWRBL5  rbl5  0 8.6f
CWRBL6  rbl6  0 8.6f
CWRBL7  rbl7  0 8.6f
CWRBL8  rbl8  0 8.6f
CWRBL9  rbl9  0 8.6f
CWRBL10 rbl10 0 8.6f
CWRBL11 rbl11 0 8.6f
CWRBL12 rbl12 0 8.6f
CWRBL13 rbl13 0 8.6f
CWRBL14 rbl14 0 8.6f
CWRBL15 rbl15 0 8.6f

* ---------------------------------------------------------------------------
* Measured cells, rows 0 to 3
* ---------------------------------------------------------------------------

* Each tie is a zero-volt probe in series with RT, 1 ohm when tied. The control
* block raises every RT to 1 Tohm for the free power-up, so the same instances
* keep their mismatch draw in all three runs.
xc0  rbl0  wl0 clr vpuf vdd 0 hakpuf_cell
xc1  rbl1  wl0 clr vpuf vdd 0 hakpuf_cell
xc2  rbl2  wl0 clr vpuf vdd 0 hakpuf_cell
xc3  rbl3  wl0 clr vpuf vdd 0 hakpuf_cell
xc4  rbl4  wl0 clr vpuf vdd 0 hakpuf_cell
xc5  rbl5  wl0 clr vpuf vdd 0 hakpuf_cell
xc6  rbl6  wl0 clr vpuf vdd 0 hakpuf_cell
xc7  rbl7  wl0 clr vpuf vdd 0 hakpuf_cell
xc8  rbl8  wl0 clr vpuf vdd 0 hakpuf_cell
xc9  rbl9  wl0 clr vpuf vdd 0 hakpuf_cell
xc10 rbl10 wl0 clr vpuf vdd 0 hakpuf_cell
xc11 rbl11 wl0 clr vpuf vdd 0 hakpuf_cell
xc12 rbl12 wl0 clr vpuf vdd 0 hakpuf_cell
xc13 rbl13 wl0 clr vpuf vdd 0 hakpuf_cell
xc14 rbl14 wl0 clr vpuf vdd 0 hakpuf_cell
xc15 rbl15 wl0 clr vpuf vdd 0 hakpuf_cell
xc16 rbl0  wl1 clr vpuf vdd 0 hakpuf_cell
xc17 rbl1  wl1 clr vpuf vdd 0 hakpuf_cell
xc18 rbl2  wl1 clr vpuf vdd 0 hakpuf_cell
xc19 rbl3  wl1 clr vpuf vdd 0 hakpuf_cell
xc20 rbl4  wl1 clr vpuf vdd 0 hakpuf_cell
xc21 rbl5  wl1 clr vpuf vdd 0 hakpuf_cell
xc22 rbl6  wl1 clr vpuf vdd 0 hakpuf_cell
xc23 rbl7  wl1 clr vpuf vdd 0 hakpuf_cell
xc24 rbl8  wl1 clr vpuf vdd 0 hakpuf_cell
xc25 rbl9  wl1 clr vpuf vdd 0 hakpuf_cell
xc26 rbl10 wl1 clr vpuf vdd 0 hakpuf_cell
xc27 rbl11 wl1 clr vpuf vdd 0 hakpuf_cell
xc28 rbl12 wl1 clr vpuf vdd 0 hakpuf_cell
xc29 rbl13 wl1 clr vpuf vdd 0 hakpuf_cell
xc30 rbl14 wl1 clr vpuf vdd 0 hakpuf_cell
xc31 rbl15 wl1 clr vpuf vdd 0 hakpuf_cell
xc32 rbl0  wl2 clr vpuf vdd 0 hakpuf_cell
xc33 rbl1  wl2 clr vpuf vdd 0 hakpuf_cell
xc34 rbl2  wl2 clr vpuf vdd 0 hakpuf_cell
xc35 rbl3  wl2 clr vpuf vdd 0 hakpuf_cell
xc36 rbl4  wl2 clr vpuf vdd 0 hakpuf_cell
xc37 rbl5  wl2 clr vpuf vdd 0 hakpuf_cell
xc38 rbl6  wl2 clr vpuf vdd 0 hakpuf_cell
xc39 rbl7  wl2 clr vpuf vdd 0 hakpuf_cell
xc40 rbl8  wl2 clr vpuf vdd 0 hakpuf_cell
xc41 rbl9  wl2 clr vpuf vdd 0 hakpuf_cell
xc42 rbl10 wl2 clr vpuf vdd 0 hakpuf_cell
xc43 rbl11 wl2 clr vpuf vdd 0 hakpuf_cell
xc44 rbl12 wl2 clr vpuf vdd 0 hakpuf_cell
xc45 rbl13 wl2 clr vpuf vdd 0 hakpuf_cell
xc46 rbl14 wl2 clr vpuf vdd 0 hakpuf_cell
xc47 rbl15 wl2 clr vpuf vdd 0 hakpuf_cell
xc48 rbl0  wl3 clr vpuf vdd 0 hakpuf_cell
xc49 rbl1  wl3 clr vpuf vdd 0 hakpuf_cell
xc50 rbl2  wl3 clr vpuf vdd 0 hakpuf_cell
xc51 rbl3  wl3 clr vpuf vdd 0 hakpuf_cell
xc52 rbl4  wl3 clr vpuf vdd 0 hakpuf_cell
xc53 rbl5  wl3 clr vpuf vdd 0 hakpuf_cell
xc54 rbl6  wl3 clr vpuf vdd 0 hakpuf_cell
xc55 rbl7  wl3 clr vpuf vdd 0 hakpuf_cell
xc56 rbl8  wl3 clr vpuf vdd 0 hakpuf_cell
xc57 rbl9  wl3 clr vpuf vdd 0 hakpuf_cell
xc58 rbl10 wl3 clr vpuf vdd 0 hakpuf_cell
xc59 rbl11 wl3 clr vpuf vdd 0 hakpuf_cell
xc60 rbl12 wl3 clr vpuf vdd 0 hakpuf_cell
xc61 rbl13 wl3 clr vpuf vdd 0 hakpuf_cell
xc62 rbl14 wl3 clr vpuf vdd 0 hakpuf_cell
xc63 rbl15 wl3 clr vpuf vdd 0 hakpuf_cell

VT0  xc0.q  t0  0
VT1  xc1.q  t1  0
VT2  xc2.q  t2  0
VT3  xc3.q  t3  0
VT4  xc4.q  t4  0
VT5  xc5.q  t5  0
VT6  xc6.q  t6  0
VT7  xc7.q  t7  0
VT8  xc8.q  t8  0
VT9  xc9.q  t9  0
VT10 xc10.q t10 0
VT11 xc11.q t11 0
VT12 xc12.q t12 0
VT13 xc13.q t13 0
VT14 xc14.q t14 0
VT15 xc15.q t15 0
VT16 xc16.q t16 0
VT17 xc17.q t17 0
VT18 xc18.q t18 0
VT19 xc19.q t19 0
VT20 xc20.q t20 0
VT21 xc21.q t21 0
VT22 xc22.q t22 0
VT23 xc23.q t23 0
VT24 xc24.q t24 0
VT25 xc25.q t25 0
VT26 xc26.q t26 0
VT27 xc27.q t27 0
VT28 xc28.q t28 0
VT29 xc29.q t29 0
VT30 xc30.q t30 0
VT31 xc31.q t31 0
VT32 xc32.q t32 0
VT33 xc33.q t33 0
VT34 xc34.q t34 0
VT35 xc35.q t35 0
VT36 xc36.q t36 0
VT37 xc37.q t37 0
VT38 xc38.q t38 0
VT39 xc39.q t39 0
VT40 xc40.q t40 0
VT41 xc41.q t41 0
VT42 xc42.q t42 0
VT43 xc43.q t43 0
VT44 xc44.q t44 0
VT45 xc45.q t45 0
VT46 xc46.q t46 0
VT47 xc47.q t47 0
VT48 xc48.q t48 0
VT49 xc49.q t49 0
VT50 xc50.q t50 0
VT51 xc51.q t51 0
VT52 xc52.q t52 0
VT53 xc53.q t53 0
VT54 xc54.q t54 0
VT55 xc55.q t55 0
VT56 xc56.q t56 0
VT57 xc57.q t57 0
VT58 xc58.q t58 0
VT59 xc59.q t59 0
VT60 xc60.q t60 0
VT61 xc61.q t61 0
VT62 xc62.q t62 0
VT63 xc63.q t63 0

RT0  t0  xc0.qb  1
RT1  t1  xc1.qb  1
RT2  t2  xc2.qb  1
RT3  t3  xc3.qb  1
RT4  t4  xc4.qb  1
RT5  t5  xc5.qb  1
RT6  t6  xc6.qb  1
RT7  t7  xc7.qb  1
RT8  t8  xc8.qb  1
RT9  t9  xc9.qb  1
RT10 t10 xc10.qb 1
RT11 t11 xc11.qb 1
RT12 t12 xc12.qb 1
RT13 t13 xc13.qb 1
RT14 t14 xc14.qb 1
RT15 t15 xc15.qb 1
RT16 t16 xc16.qb 1
RT17 t17 xc17.qb 1
RT18 t18 xc18.qb 1
RT19 t19 xc19.qb 1
RT20 t20 xc20.qb 1
RT21 t21 xc21.qb 1
RT22 t22 xc22.qb 1
RT23 t23 xc23.qb 1
RT24 t24 xc24.qb 1
RT25 t25 xc25.qb 1
RT26 t26 xc26.qb 1
RT27 t27 xc27.qb 1
RT28 t28 xc28.qb 1
RT29 t29 xc29.qb 1
RT30 t30 xc30.qb 1
RT31 t31 xc31.qb 1
RT32 t32 xc32.qb 1
RT33 t33 xc33.qb 1
RT34 t34 xc34.qb 1
RT35 t35 xc35.qb 1
RT36 t36 xc36.qb 1
RT37 t37 xc37.qb 1
RT38 t38 xc38.qb 1
RT39 t39 xc39.qb 1
RT40 t40 xc40.qb 1
RT41 t41 xc41.qb 1
RT42 t42 xc42.qb 1
RT43 t43 xc43.qb 1
RT44 t44 xc44.qb 1
RT45 t45 xc45.qb 1
RT46 t46 xc46.qb 1
RT47 t47 xc47.qb 1
RT48 t48 xc48.qb 1
RT49 t49 xc49.qb 1
RT50 t50 xc50.qb 1
RT51 t51 xc51.qb 1
RT52 t52 xc52.qb 1
RT53 t53 xc53.qb 1
RT54 t54 xc54.qb 1
RT55 t55 xc55.qb 1
RT56 t56 xc56.qb 1
RT57 t57 xc57.qb 1
RT58 t58 xc58.qb 1
RT59 t59 xc59.qb 1
RT60 t60 xc60.qb 1
RT61 t61 xc61.qb 1
RT62 t62 xc62.qb 1
RT63 t63 xc63.qb 1

* ---------------------------------------------------------------------------
* Rest of the array, rows 4 to 15, free
* ---------------------------------------------------------------------------

.subckt cell_row rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 wl clr vpuf vnw vss
x0  rbl0  wl clr vpuf vnw vss hakpuf_cell
x1  rbl1  wl clr vpuf vnw vss hakpuf_cell
x2  rbl2  wl clr vpuf vnw vss hakpuf_cell
x3  rbl3  wl clr vpuf vnw vss hakpuf_cell
x4  rbl4  wl clr vpuf vnw vss hakpuf_cell
x5  rbl5  wl clr vpuf vnw vss hakpuf_cell
x6  rbl6  wl clr vpuf vnw vss hakpuf_cell
x7  rbl7  wl clr vpuf vnw vss hakpuf_cell
x8  rbl8  wl clr vpuf vnw vss hakpuf_cell
x9  rbl9  wl clr vpuf vnw vss hakpuf_cell
x10 rbl10 wl clr vpuf vnw vss hakpuf_cell
x11 rbl11 wl clr vpuf vnw vss hakpuf_cell
x12 rbl12 wl clr vpuf vnw vss hakpuf_cell
x13 rbl13 wl clr vpuf vnw vss hakpuf_cell
x14 rbl14 wl clr vpuf vnw vss hakpuf_cell
x15 rbl15 wl clr vpuf vnw vss hakpuf_cell
.ends cell_row

xrow4  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl4 clr vpuf vdd 0 cell_row
xrow5  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl5 clr vpuf vdd 0 cell_row
xrow6  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl6 clr vpuf vdd 0 cell_row
xrow7  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl7 clr vpuf vdd 0 cell_row
xrow8  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl8 clr vpuf vdd 0 cell_row
xrow9  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl9 clr vpuf vdd 0 cell_row
xrow10 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl10 clr vpuf vdd 0 cell_row
xrow11 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl11 clr vpuf vdd 0 cell_row
xrow12 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl12 clr vpuf vdd 0 cell_row
xrow13 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl13 clr vpuf vdd 0 cell_row
xrow14 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl14 clr vpuf vdd 0 cell_row
xrow15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl15 clr vpuf vdd 0 cell_row

* Gear integration: the conductance is a 9 to 24 pA change of the tie
* current for 1 mV, and trapezoidal ringing of the node currents swung it by
* several hundred nS between neighbouring time points (doc/failures.rst).
.option klu method=gear

.control
set wr_singlescale
set wr_vecnames
set cells = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )

set imbalance = ( )
set ties = ( )
foreach k $cells
  set imbalance = ( $imbalance d{$k} )
  set ties = ( $ties i(vt{$k}) )
end
set wake_stop = $&wake_stop

* reset restores the ties and keeps the mismatch draw. It also drops the
* save list and the stop condition, so every run sets its own. The stopped
* free run is written without linearize, which would pad it with zeros to
* 2 us.

* Free power-up until WAKE is past 90 % of the supply
foreach k $cells
  alter rt{$k} = 1e12
end
save vdd vpuf clr wake
foreach k $cells
  save v(xc{$k}.q) v(xc{$k}.qb)
end
stop when v(wake) > $wake_stop
tran 1n 2u 0 1n
foreach k $cells
  let d{$k} = v(xc{$k}.q) - v(xc{$k}.qb)
end
wrdata free.txt v(vpuf) v(clr) v(wake) $imbalance
let supply = v(vdd)[0]
echo vdd = $&supply > supply.txt

* End of the tied ramps
* The last point with a cell short of 50 mV of |Q - QB| lies within the 1 ns
* maximum step of the last decision. The tied ramps end 11 ns after it, by
* which time their VPUF, about 5 ns ahead of the free one, is past the rail
* of that decision. A fixed end keeps the 1 ns grid of linearize. With a cell
* that never decides they run the full 1 us, and the post script reports
* that cell.
let decided = 0 * time
foreach k $cells
  let decided = decided + (abs(d{$k}) ge 0.05)
end
set tied_end = 1u
if vecmax(decided) gt 63.5
  let undecided = time * (decided lt 63.5)
  let tied_end = vecmax(undecided) + 11e-9
  set tied_end = $&tied_end
end

* Start of the tie pulse: the last point before half the free cells pass
* 100 mV of |Q - QB|
let half = 0 * time
foreach k $cells
  let half = half + (abs(d{$k}) ge 0.1)
end
let before = time * (half lt 32)
let middle = vecmax(before)
let rise = middle + 1n
let fall = middle + 2n
set middle = $&middle
set rise = $&rise
set fall = $&fall

* Tied ramp
reset
save vpuf
foreach k $cells
  save i(vt{$k})
end
tran 1n $tied_end 0 1n
linearize
wrdata tied.txt v(vpuf) $ties

* Tied ramp with 1 mV across each tie. A 1 mV triangle on every tie, 2 ns
* long from the start of the pulse, measures each cell's node capacitance
* where it decides. The run is written without linearize, which would smear
* the triangle; the post script matches it to the plain ramp by VPUF.
reset
foreach k $cells
  alter vt{$k} dc = 1m
  alter @vt{$k}[pwl] = [ 0 1m $middle 1m $rise 2m $fall 1m ]
end
save vpuf xc0.q t0
foreach k $cells
  save i(vt{$k})
end
tran 1n $tied_end 0 1n
let tie = v(xc0.q) - v(t0)
wrdata tied_1mv.txt v(vpuf) tie $ties
.endc

.end

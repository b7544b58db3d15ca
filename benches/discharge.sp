hakpuf discharge from a powered checkerboard
* ---------------------------------------------------------------------------
* discharge.sp    rail and storage nodes 500 ns after PWR falls
* ---------------------------------------------------------------------------

.include benches/die.spice

* Powered state: header fully on, HON latched, DIS low, WAKE high.
.include benches/checkerboard.ic
.ic v(xdie.vpuf)={vdd} v(xdie.hg)=0 v(xdie.dis)=0
.ic v(xdie.xramp.hon)={vdd} v(xdie.xramp.honb)=0 v(xdie.xramp.rep)={vdd}

VDD  vdd  0 {vdd}
VPWR pwrs 0 pwl 0 {vdd} 15n {vdd} 15.2n 0
RPWR pwrs pwr 500
xdie vdd 0 pwr bench_die

.control
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdie.xcore.xr{$row}c{$column}.q) v(xdie.xcore.xr{$row}c{$column}.qb)
  end
end
save vdd xdie.vpuf xdie.hg

tran 1n 515n
let last = length(time) - 1
let rail = v(vdd)[last]

* Start state held
meas tran vstart find v(xdie.vpuf) at=14n > /dev/null
let start_pct = 100 * vstart / rail
echo start_pct = $&start_pct

* Turn-off overshoot
meas tran vpeak max v(xdie.vpuf) from=15n to=515n > /dev/null
let overshoot = vpeak - rail
let peak_off_mv = 1e3 * overshoot * (overshoot gt 0)
echo peak_off_mv = $&peak_off_mv

* Residual
let vpuf = v(xdie.vpuf)[last]
echo vpuf $&vpuf > rail_off.txt
echo vdd $&rail > cells_off.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(xdie.xcore.xr{$row}c{$column}.q)[last]
    let qb = v(xdie.xcore.xr{$row}c{$column}.qb)[last]
    echo $row $column $&q $&qb >> cells_off.txt
  end
end
.endc

.end

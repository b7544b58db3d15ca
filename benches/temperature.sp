hakpuf power-up at three temperatures
* ---------------------------------------------------------------------------
* temperature.sp    distance at -40 C and 85 C against 25 C
* ---------------------------------------------------------------------------

.include benches/die.spice

VDD  vdd  0 {vdd}
VPWR pwrs 0 pwl 0 0 100n 0 100.2n {vdd}
RPWR pwrs pwr 500
xdie vdd 0 pwr bench_die

.control
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdie.xcore.xr{$row}c{$column}.q) v(xdie.xcore.xr{$row}c{$column}.qb)
  end
end
save vdd

* Temperature sweep
foreach celsius 25 -40 85
  option temp = $celsius
  tran 1n 2.6u 2.5u
  let last = length(time) - 1
  let rail = v(vdd)[last]
  echo vdd $&rail > cells_{$celsius}.txt
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q = v(xdie.xcore.xr{$row}c{$column}.q)[last]
      let qb = v(xdie.xcore.xr{$row}c{$column}.qb)[last]
      echo $row $column $&q $&qb >> cells_{$celsius}.txt
    end
  end
end
.endc

.end

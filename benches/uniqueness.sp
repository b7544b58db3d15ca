hakpuf power-up of two dies
* ---------------------------------------------------------------------------
* uniqueness.sp    between-class distance of two dies in one draw
* ---------------------------------------------------------------------------

.include benches/die.spice

VDD  vdd  0 {vdd}
VPWR pwrs 0 pwl 0 0 100n 0 100.2n {vdd}
RPWR1 pwrs pwr1 500
RPWR2 pwrs pwr2 500
xdie1 vdd 0 pwr1 bench_die
xdie2 vdd 0 pwr2 bench_die

.control
foreach die 1 2
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xdie{$die}.xcore.xr{$row}c{$column}.q) v(xdie{$die}.xcore.xr{$row}c{$column}.qb)
    end
  end
end
save vdd

tran 1n 2.6u 2.5u
let last = length(time) - 1
let rail = v(vdd)[last]
foreach die 1 2
  echo vdd $&rail > cells_die{$die}.txt
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q = v(xdie{$die}.xcore.xr{$row}c{$column}.q)[last]
      let qb = v(xdie{$die}.xcore.xr{$row}c{$column}.qb)[last]
      echo $row $column $&q $&qb >> cells_die{$die}.txt
    end
  end
end
.endc

.end

hakpuf_core discharge from a powered core
* ---------------------------------------------------------------------------
* core_discharge.sp    rail and storage nodes 500 ns after DIS and CLR rise
* ---------------------------------------------------------------------------

* Powered core: rail at VDD, header on, cells in a checkerboard
.ic v(vpuf)={vdd} v(hg)=0 v(dis)=0 v(clr)=0
.include benches/checkerboard_core.ic

* Supply
VDD vdd 0 {vdd}

* Header off at 10 ns, then DIS and CLR up at 15 ns, each through 500 ohm with 1 ns edges
VHG  hgs  0 pwl 0 0 10n 0 11n {vdd}
RHG  hgs  hg  500
VDIS diss 0 pwl 0 0 15n 0 16n {vdd}
RDIS diss dis 500
RCLR diss clr 500

* Word lines held low, bitlines held at VDD as by the precharge devices
RWL0  wl0  0   500
RWL1  wl1  0   500
RWL2  wl2  0   500
RWL3  wl3  0   500
RWL4  wl4  0   500
RWL5  wl5  0   500
RWL6  wl6  0   500
RWL7  wl7  0   500
RWL8  wl8  0   500
RWL9  wl9  0   500
RWL10 wl10 0   500
RWL11 wl11 0   500
RWL12 wl12 0   500
RWL13 wl13 0   500
RWL14 wl14 0   500
RWL15 wl15 0   500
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

xcore vdd 0 vpuf hg dis clr
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7
+ rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ hakpuf_core

.option klu

.control
save vdd vpuf dis clr

* Cell nets as the extracted core names them. The tool maps the schematic
* names of the .ic lines (xr0c0.q) but not names built in a loop.
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcore.xr{$row}c{$column}_q) v(xcore.xr{$row}c{$column}_qb)
  end
end
tran 1n 516n
let last = length(time) - 1

* DIS and CLR reached VDD
let dis_pct = 100 * v(dis)[last] / v(vdd)[last]
echo dis_pct = $&dis_pct
let clr_pct = 100 * v(clr)[last] / v(vdd)[last]
echo clr_pct = $&clr_pct

* Largest residual of the rail and the storage nodes
let worst = abs(v(vpuf)[last])
let rail_mv = 1e3 * worst
echo rail_mv = $&rail_mv
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach node q qb
      let level = abs(v(xcore.xr{$row}c{$column}_{$node})[last])
      if level > worst
        let worst = level
      end
    end
  end
end
let residual_mv = 1e3 * worst
echo residual_mv = $&residual_mv
.endc

.end

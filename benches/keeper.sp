keeper: bitline hold against 15 leaking cells with the clock stopped low
* ---------------------------------------------------------------------------
* keeper.sp    half-keeper hold and pull-down with the clock stopped
* ---------------------------------------------------------------------------

.param rsource = 500

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

VDEC     vdddec  0       {vdd}
VREAD    vddread 0       {vdd}
VARRAY   vpuf    0       {vdd}
VWELL    vnw     0       {vdd}

* ---------------------------------------------------------------------------
* Sequencer side
* ---------------------------------------------------------------------------

* One rising edge at 10 ns launches word 0 and REN, then the clock falls at
* 20 ns and stays low for 10 us, so word line 0 stays up.
VCLK     clks    0       PWL(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0)
RCLK     clks    clk     {rsource}
RA0      a0      0       {rsource}
RA1      a1      0       {rsource}
RA2      a2      0       {rsource}
RA3      a3      0       {rsource}
VREN     rens    0       PWL(0 0 10.45n 0 10.55n {vdd})
RREN     rens    ren     {rsource}

* ---------------------------------------------------------------------------
* Decoder and readout
* ---------------------------------------------------------------------------

xdec  vdddec  0 a0 a1 a2 a3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ hakpuf_decoder
xread vddread 0 clk ren
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wlen
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hakpuf_readout

* Sequencer flip-flop input and wire, estimate
CD0      dout0   0       10f
CD1      dout1   0       10f
CD2      dout2   0       10f
CD3      dout3   0       10f
CD4      dout4   0       10f
CD5      dout5   0       10f
CD6      dout6   0       10f
CD7      dout7   0       10f
CD8      dout8   0       10f
CD9      dout9   0       10f
CD10     dout10  0       10f
CD11     dout11  0       10f
CD12     dout12  0       10f
CD13     dout13  0       10f
CD14     dout14  0       10f
CD15     dout15  0       10f

* ---------------------------------------------------------------------------
* Array columns
* ---------------------------------------------------------------------------

* Column 0 holds the leakage case: cell 0 reads 0 and the 15 unselected
* cells hold Q high. Column 1 holds the pull-down case: cell 0 reads 1
* alone against the half-keeper.

* column 0
xr0c0     rbl0    wl0    0 vpuf vnw 0 hakpuf_cell
xr1c0     rbl0    wl1    0 vpuf vnw 0 hakpuf_cell
xr2c0     rbl0    wl2    0 vpuf vnw 0 hakpuf_cell
xr3c0     rbl0    wl3    0 vpuf vnw 0 hakpuf_cell
xr4c0     rbl0    wl4    0 vpuf vnw 0 hakpuf_cell
xr5c0     rbl0    wl5    0 vpuf vnw 0 hakpuf_cell
xr6c0     rbl0    wl6    0 vpuf vnw 0 hakpuf_cell
xr7c0     rbl0    wl7    0 vpuf vnw 0 hakpuf_cell
xr8c0     rbl0    wl8    0 vpuf vnw 0 hakpuf_cell
xr9c0     rbl0    wl9    0 vpuf vnw 0 hakpuf_cell
xr10c0    rbl0    wl10   0 vpuf vnw 0 hakpuf_cell
xr11c0    rbl0    wl11   0 vpuf vnw 0 hakpuf_cell
xr12c0    rbl0    wl12   0 vpuf vnw 0 hakpuf_cell
xr13c0    rbl0    wl13   0 vpuf vnw 0 hakpuf_cell
xr14c0    rbl0    wl14   0 vpuf vnw 0 hakpuf_cell
xr15c0    rbl0    wl15   0 vpuf vnw 0 hakpuf_cell

* column 1
xr0c1     rbl1    wl0    0 vpuf vnw 0 hakpuf_cell
xr1c1     rbl1    wl1    0 vpuf vnw 0 hakpuf_cell
xr2c1     rbl1    wl2    0 vpuf vnw 0 hakpuf_cell
xr3c1     rbl1    wl3    0 vpuf vnw 0 hakpuf_cell
xr4c1     rbl1    wl4    0 vpuf vnw 0 hakpuf_cell
xr5c1     rbl1    wl5    0 vpuf vnw 0 hakpuf_cell
xr6c1     rbl1    wl6    0 vpuf vnw 0 hakpuf_cell
xr7c1     rbl1    wl7    0 vpuf vnw 0 hakpuf_cell
xr8c1     rbl1    wl8    0 vpuf vnw 0 hakpuf_cell
xr9c1     rbl1    wl9    0 vpuf vnw 0 hakpuf_cell
xr10c1    rbl1    wl10   0 vpuf vnw 0 hakpuf_cell
xr11c1    rbl1    wl11   0 vpuf vnw 0 hakpuf_cell
xr12c1    rbl1    wl12   0 vpuf vnw 0 hakpuf_cell
xr13c1    rbl1    wl13   0 vpuf vnw 0 hakpuf_cell
xr14c1    rbl1    wl14   0 vpuf vnw 0 hakpuf_cell
xr15c1    rbl1    wl15   0 vpuf vnw 0 hakpuf_cell

* Word-line and bitline wire in the core, estimate
CWWL0    wl0    0       12.5f
CWWL1    wl1    0       12.5f
CWWL2    wl2    0       12.5f
CWWL3    wl3    0       12.5f
CWWL4    wl4    0       12.5f
CWWL5    wl5    0       12.5f
CWWL6    wl6    0       12.5f
CWWL7    wl7    0       12.5f
CWWL8    wl8    0       12.5f
CWWL9    wl9    0       12.5f
CWWL10   wl10   0       12.5f
CWWL11   wl11   0       12.5f
CWWL12   wl12   0       12.5f
CWWL13   wl13   0       12.5f
CWWL14   wl14   0       12.5f
CWWL15   wl15   0       12.5f
CWRBL0   rbl0   0       8.6f
CWRBL1   rbl1   0       8.6f
CWRBL2   rbl2   0       8.6f
CWRBL3   rbl3   0       8.6f
CWRBL4   rbl4   0       8.6f
CWRBL5   rbl5   0       8.6f
CWRBL6   rbl6   0       8.6f
CWRBL7   rbl7   0       8.6f
CWRBL8   rbl8   0       8.6f
CWRBL9   rbl9   0       8.6f
CWRBL10  rbl10  0       8.6f
CWRBL11  rbl11  0       8.6f
CWRBL12  rbl12  0       8.6f
CWRBL13  rbl13  0       8.6f
CWRBL14  rbl14  0       8.6f
CWRBL15  rbl15  0       8.6f

* Cell states
.ic v(xr0c0.q)=0 v(xr0c0.qb)=1.5 v(xr1c0.q)=1.5 v(xr1c0.qb)=0
.ic v(xr2c0.q)=1.5 v(xr2c0.qb)=0 v(xr3c0.q)=1.5 v(xr3c0.qb)=0
.ic v(xr4c0.q)=1.5 v(xr4c0.qb)=0 v(xr5c0.q)=1.5 v(xr5c0.qb)=0
.ic v(xr6c0.q)=1.5 v(xr6c0.qb)=0 v(xr7c0.q)=1.5 v(xr7c0.qb)=0
.ic v(xr8c0.q)=1.5 v(xr8c0.qb)=0 v(xr9c0.q)=1.5 v(xr9c0.qb)=0
.ic v(xr10c0.q)=1.5 v(xr10c0.qb)=0 v(xr11c0.q)=1.5 v(xr11c0.qb)=0
.ic v(xr12c0.q)=1.5 v(xr12c0.qb)=0 v(xr13c0.q)=1.5 v(xr13c0.qb)=0
.ic v(xr14c0.q)=1.5 v(xr14c0.qb)=0 v(xr15c0.q)=1.5 v(xr15c0.qb)=0
.ic v(xr0c1.q)=1.5 v(xr0c1.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)=1.5
.ic v(xr2c1.q)=0 v(xr2c1.qb)=1.5 v(xr3c1.q)=0 v(xr3c1.qb)=1.5
.ic v(xr4c1.q)=0 v(xr4c1.qb)=1.5 v(xr5c1.q)=0 v(xr5c1.qb)=1.5
.ic v(xr6c1.q)=0 v(xr6c1.qb)=1.5 v(xr7c1.q)=0 v(xr7c1.qb)=1.5
.ic v(xr8c1.q)=0 v(xr8c1.qb)=1.5 v(xr9c1.q)=0 v(xr9c1.qb)=1.5
.ic v(xr10c1.q)=0 v(xr10c1.qb)=1.5 v(xr11c1.q)=0 v(xr11c1.qb)=1.5
.ic v(xr12c1.q)=0 v(xr12c1.qb)=1.5 v(xr13c1.q)=0 v(xr13c1.qb)=1.5
.ic v(xr14c1.q)=0 v(xr14c1.qb)=1.5 v(xr15c1.q)=0 v(xr15c1.qb)=1.5

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.option klu
.tran 5n 10.02u

.control
save v(vddread) v(wlen) v(rbl0) v(rbl1) v(xread.xcolumn0.so) v(xread.xcolumn1.so) v(dout0) v(dout1)
save v(xr0c0.q) v(xr0c0.qb) v(xr1c0.q) v(xr1c0.qb) v(xr0c1.q) v(xr0c1.qb)
run
meas tran supply find v(vddread) at=1n
let half = supply / 2
let twr = -1
meas tran twr when v(wlen)=$&half rise=1 from=20n to=30n
let t10 = twr + 10n

* Column 0 hold
meas tran rbl_start find v(rbl0) at=$&twr
meas tran rbl_low_10ns min v(rbl0) from=$&twr to=$&t10
meas tran rbl_low min v(rbl0) from=$&twr to=10.02u
meas tran rbl_end find v(rbl0) at=10.02u
meas tran sense_high max v(xread.xcolumn0.so) from=$&twr to=10.02u
meas tran dout_high max v(dout0) from=$&twr to=10.02u
let droop_10ns = (supply - rbl_low_10ns) * 1e3
let droop = (supply - rbl_low) * 1e3
let droop_end = (supply - rbl_end) * 1e3
let false_ones = (sense_high gt half) + (dout_high gt half)

* Column 1 pull-down
let tso = -1
meas tran tso when v(xread.xcolumn1.so)=$&half rise=1 from=$&twr to=10.02u
meas tran dout_one find v(dout1) at=10.02u
let pull = (tso - twr) * 1e9
if tso < 0
  let pull = 1e4
end
let missed_ones = dout_one lt half

* Cell states at the end
let diff0 = v(xr0c0.qb) - v(xr0c0.q)
let diff1 = v(xr1c0.q) - v(xr1c0.qb)
let diff2 = v(xr0c1.q) - v(xr0c1.qb)
meas tran hold0 find diff0 at=10.02u
meas tran hold1 find diff1 at=10.02u
meas tran hold2 find diff2 at=10.02u
let lost_states = (hold0 lt half) + (hold1 lt half) + (hold2 lt half)

echo droop_10ns_mv = $&droop_10ns
echo droop_mv = $&droop
echo droop_end_mv = $&droop_end
echo false_ones = $&false_ones
echo pull_ns = $&pull
echo missed_ones = $&missed_ones
echo lost_states = $&lost_states
rusage time
.endc

.end

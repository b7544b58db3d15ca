readpath: decoder, readout and two columns of cells over 16 reads
* ---------------------------------------------------------------------------
* readpath.sp    read path over 16 words, with timing and energy
* ---------------------------------------------------------------------------

.param rsource = 500

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* The decoder, the readout and the array get their own sources so that
* their energies read apart.
VSS      vss     0       0
VDEC     vdddec  vss     {vdd}
VREAD    vddread vss     {vdd}
VARRAY   vpuf    vss     {vdd}
VWELL    vnw     vss     {vdd}

* ---------------------------------------------------------------------------
* Sequencer side
* ---------------------------------------------------------------------------

* Rising edges at 10 ns + n * 20 ns. A and REN are launched 0.5 ns after
* each edge, word n in cycle n, and REN falls with the edge after word 15.
VCLK     clks    vss     PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
RCLK     clks    clk     {rsource}
VA0      as0     vss     PWL(0 0 30.45n 0 30.55n {vdd} 50.45n {vdd} 50.55n 0 70.45n 0 70.55n {vdd} 90.45n {vdd} 90.55n 0 110.45n 0 110.55n {vdd} 130.45n {vdd} 130.55n 0 150.45n 0 150.55n {vdd} 170.45n {vdd} 170.55n 0 190.45n 0 190.55n {vdd} 210.45n {vdd} 210.55n 0 230.45n 0 230.55n {vdd} 250.45n {vdd} 250.55n 0 270.45n 0 270.55n {vdd} 290.45n {vdd} 290.55n 0 310.45n 0 310.55n {vdd} 330.45n {vdd} 330.55n 0)
RA0      as0     a0      {rsource}
VA1      as1     vss     PWL(0 0 50.45n 0 50.55n {vdd} 90.45n {vdd} 90.55n 0 130.45n 0 130.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd} 250.45n {vdd} 250.55n 0 290.45n 0 290.55n {vdd} 330.45n {vdd} 330.55n 0)
RA1      as1     a1      {rsource}
VA2      as2     vss     PWL(0 0 90.45n 0 90.55n {vdd} 170.45n {vdd} 170.55n 0 250.45n 0 250.55n {vdd} 330.45n {vdd} 330.55n 0)
RA2      as2     a2      {rsource}
VA3      as3     vss     PWL(0 0 170.45n 0 170.55n {vdd} 330.45n {vdd} 330.55n 0)
RA3      as3     a3      {rsource}
VREN     rens    vss     PWL(0 0 10.45n 0 10.55n {vdd} 330.45n {vdd} 330.55n 0)
RREN     rens    ren     {rsource}

* ---------------------------------------------------------------------------
* Decoder and readout
* ---------------------------------------------------------------------------

xdec  vdddec  vss a0 a1 a2 a3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ hakpuf_decoder
xread vddread vss clk ren
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wlen
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hakpuf_readout

* Sequencer flip-flop input and wire, estimate
CD0      dout0   vss     10f
CD1      dout1   vss     10f
CD2      dout2   vss     10f
CD3      dout3   vss     10f
CD4      dout4   vss     10f
CD5      dout5   vss     10f
CD6      dout6   vss     10f
CD7      dout7   vss     10f
CD8      dout8   vss     10f
CD9      dout9   vss     10f
CD10     dout10  vss     10f
CD11     dout11  vss     10f
CD12     dout12  vss     10f
CD13     dout13  vss     10f
CD14     dout14  vss     10f
CD15     dout15  vss     10f

* ---------------------------------------------------------------------------
* Array columns
* ---------------------------------------------------------------------------

* Columns 0 and 1 hold real cells on a steady rail, with CLR low. The other
* columns hold each cell's read port and its dummy, with the MR1 and MD1 gates
* tied to the pattern and its complement, so that every word line and
* bitline carries its full load.

.subckt read_port RBL WL BIT BITB VSS
XMR1     RN      BIT     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2     RBL     WL      RN      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1     DN      BITB    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2     RBL     VSS     DN      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3     RN      VSS     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4     DN      VSS     VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends read_port

.subckt tied_column RBL VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 BN15
xp0      RBL WL0  B0  BN0  VSS read_port
xp1      RBL WL1  B1  BN1  VSS read_port
xp2      RBL WL2  B2  BN2  VSS read_port
xp3      RBL WL3  B3  BN3  VSS read_port
xp4      RBL WL4  B4  BN4  VSS read_port
xp5      RBL WL5  B5  BN5  VSS read_port
xp6      RBL WL6  B6  BN6  VSS read_port
xp7      RBL WL7  B7  BN7  VSS read_port
xp8      RBL WL8  B8  BN8  VSS read_port
xp9      RBL WL9  B9  BN9  VSS read_port
xp10     RBL WL10 B10 BN10 VSS read_port
xp11     RBL WL11 B11 BN11 VSS read_port
xp12     RBL WL12 B12 BN12 VSS read_port
xp13     RBL WL13 B13 BN13 VSS read_port
xp14     RBL WL14 B14 BN14 VSS read_port
xp15     RBL WL15 B15 BN15 VSS read_port
.ends tied_column

* Cell columns
xr0c0     rbl0    wl0    vss vpuf vnw vss hakpuf_cell
xr1c0     rbl0    wl1    vss vpuf vnw vss hakpuf_cell
xr2c0     rbl0    wl2    vss vpuf vnw vss hakpuf_cell
xr3c0     rbl0    wl3    vss vpuf vnw vss hakpuf_cell
xr4c0     rbl0    wl4    vss vpuf vnw vss hakpuf_cell
xr5c0     rbl0    wl5    vss vpuf vnw vss hakpuf_cell
xr6c0     rbl0    wl6    vss vpuf vnw vss hakpuf_cell
xr7c0     rbl0    wl7    vss vpuf vnw vss hakpuf_cell
xr8c0     rbl0    wl8    vss vpuf vnw vss hakpuf_cell
xr9c0     rbl0    wl9    vss vpuf vnw vss hakpuf_cell
xr10c0    rbl0    wl10   vss vpuf vnw vss hakpuf_cell
xr11c0    rbl0    wl11   vss vpuf vnw vss hakpuf_cell
xr12c0    rbl0    wl12   vss vpuf vnw vss hakpuf_cell
xr13c0    rbl0    wl13   vss vpuf vnw vss hakpuf_cell
xr14c0    rbl0    wl14   vss vpuf vnw vss hakpuf_cell
xr15c0    rbl0    wl15   vss vpuf vnw vss hakpuf_cell

xr0c1     rbl1    wl0    vss vpuf vnw vss hakpuf_cell
xr1c1     rbl1    wl1    vss vpuf vnw vss hakpuf_cell
xr2c1     rbl1    wl2    vss vpuf vnw vss hakpuf_cell
xr3c1     rbl1    wl3    vss vpuf vnw vss hakpuf_cell
xr4c1     rbl1    wl4    vss vpuf vnw vss hakpuf_cell
xr5c1     rbl1    wl5    vss vpuf vnw vss hakpuf_cell
xr6c1     rbl1    wl6    vss vpuf vnw vss hakpuf_cell
xr7c1     rbl1    wl7    vss vpuf vnw vss hakpuf_cell
xr8c1     rbl1    wl8    vss vpuf vnw vss hakpuf_cell
xr9c1     rbl1    wl9    vss vpuf vnw vss hakpuf_cell
xr10c1    rbl1    wl10   vss vpuf vnw vss hakpuf_cell
xr11c1    rbl1    wl11   vss vpuf vnw vss hakpuf_cell
xr12c1    rbl1    wl12   vss vpuf vnw vss hakpuf_cell
xr13c1    rbl1    wl13   vss vpuf vnw vss hakpuf_cell
xr14c1    rbl1    wl14   vss vpuf vnw vss hakpuf_cell
xr15c1    rbl1    wl15   vss vpuf vnw vss hakpuf_cell

* Tied columns, word 0 first in each row of gates, the complement below
xc2  rbl2  vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vss  vpuf vpuf vss  vpuf vss  vss  vpuf vss  vss  vpuf vpuf vpuf vpuf vss  vss
+ vpuf vss  vss  vpuf vss  vpuf vpuf vss  vpuf vpuf vss  vss  vss  vss  vpuf vpuf tied_column
xc3  rbl3  vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpuf vpuf vpuf vpuf vss  vss  vss  vss  vss  vpuf vss  vss  vpuf vss  vpuf vpuf
+ vss  vss  vss  vss  vpuf vpuf vpuf vpuf vpuf vss  vpuf vpuf vss  vpuf vss  vss  tied_column
xc4  rbl4  vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpuf vss  vss  vpuf vpuf vpuf vss  vss  vss  vpuf vss  vpuf vss  vpuf vpuf vss
+ vss  vpuf vpuf vss  vss  vss  vpuf vpuf vpuf vss  vpuf vss  vpuf vss  vss  vpuf tied_column
xc5  rbl5  vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpuf vpuf vpuf vss  vss  vss  vpuf vpuf vpuf vss  vss  vss  vpuf vss  vss  vpuf
+ vss  vss  vss  vpuf vpuf vpuf vss  vss  vss  vpuf vpuf vpuf vss  vpuf vpuf vss  tied_column
xc6  rbl6  vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vss  vss  vss  vss  vpuf vpuf vpuf vpuf vpuf vpuf vpuf vpuf vss  vss  vss  vss
+ vpuf vpuf vpuf vpuf vss  vss  vss  vss  vss  vss  vss  vss  vpuf vpuf vpuf vpuf tied_column
xc7  rbl7  vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vss  vpuf vss  vpuf vss  vss  vss  vpuf vpuf vss  vpuf vss  vss  vpuf vpuf vpuf
+ vpuf vss  vpuf vss  vpuf vpuf vpuf vss  vss  vpuf vss  vpuf vpuf vss  vss  vss  tied_column
xc8  rbl8  vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpuf vss  vpuf vpuf vpuf vss  vss  vss  vpuf vpuf vss  vpuf vss  vss  vpuf vss
+ vss  vpuf vss  vss  vss  vpuf vpuf vpuf vss  vss  vpuf vss  vpuf vpuf vss  vpuf tied_column
xc9  rbl9  vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vss  vpuf vss  vss  vpuf vss  vpuf vpuf vss  vpuf vpuf vss  vss  vpuf vss  vpuf
+ vpuf vss  vpuf vpuf vss  vpuf vss  vss  vpuf vss  vss  vpuf vpuf vss  vpuf vss  tied_column
xc10 rbl10 vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vss  vss  vss  vpuf vss  vss  vss  vss  vpuf vpuf vss  vss  vpuf vpuf vpuf vss
+ vpuf vpuf vpuf vss  vpuf vpuf vpuf vpuf vss  vss  vpuf vpuf vss  vss  vss  vpuf tied_column
xc11 rbl11 vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vss  vss  vpuf vss  vss  vpuf vpuf vpuf vpuf vss  vss  vpuf vss  vss  vpuf vpuf
+ vpuf vpuf vss  vpuf vpuf vss  vss  vss  vss  vpuf vpuf vss  vpuf vpuf vss  vss  tied_column
xc12 rbl12 vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpuf vpuf vss  vpuf vss  vpuf vpuf vss  vpuf vpuf vpuf vpuf vpuf vss  vss  vss
+ vss  vss  vpuf vss  vpuf vss  vss  vpuf vss  vss  vss  vss  vss  vpuf vpuf vpuf tied_column
xc13 rbl13 vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpuf vss  vpuf vss  vpuf vpuf vss  vss  vpuf vss  vpuf vpuf vss  vss  vss  vpuf
+ vss  vpuf vss  vpuf vss  vss  vpuf vpuf vss  vpuf vss  vss  vpuf vpuf vpuf vss  tied_column
xc14 rbl14 vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vss  vss  vpuf vpuf vss  vpuf vss  vpuf vss  vpuf vpuf vss  vpuf vss  vpuf vss
+ vpuf vpuf vss  vss  vpuf vss  vpuf vss  vpuf vss  vss  vpuf vss  vpuf vss  vpuf tied_column
xc15 rbl15 vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpuf vpuf vpuf vss  vpuf vss  vss  vpuf vss  vpuf vpuf vpuf vss  vpuf vss  vss
+ vss  vss  vss  vpuf vss  vpuf vpuf vss  vpuf vss  vss  vss  vpuf vss  vpuf vpuf tied_column

* Word-line and bitline wire in the core, estimate
CWWL0    wl0    vss     12.5f
CWWL1    wl1    vss     12.5f
CWWL2    wl2    vss     12.5f
CWWL3    wl3    vss     12.5f
CWWL4    wl4    vss     12.5f
CWWL5    wl5    vss     12.5f
CWWL6    wl6    vss     12.5f
CWWL7    wl7    vss     12.5f
CWWL8    wl8    vss     12.5f
CWWL9    wl9    vss     12.5f
CWWL10   wl10   vss     12.5f
CWWL11   wl11   vss     12.5f
CWWL12   wl12   vss     12.5f
CWWL13   wl13   vss     12.5f
CWWL14   wl14   vss     12.5f
CWWL15   wl15   vss     12.5f
CWRBL0   rbl0   vss     8.6f
CWRBL1   rbl1   vss     8.6f
CWRBL2   rbl2   vss     8.6f
CWRBL3   rbl3   vss     8.6f
CWRBL4   rbl4   vss     8.6f
CWRBL5   rbl5   vss     8.6f
CWRBL6   rbl6   vss     8.6f
CWRBL7   rbl7   vss     8.6f
CWRBL8   rbl8   vss     8.6f
CWRBL9   rbl9   vss     8.6f
CWRBL10  rbl10  vss     8.6f
CWRBL11  rbl11  vss     8.6f
CWRBL12  rbl12  vss     8.6f
CWRBL13  rbl13  vss     8.6f
CWRBL14  rbl14  vss     8.6f
CWRBL15  rbl15  vss     8.6f

* Cell states, column 0 holds 0xB4E1 and column 1 holds 0x5555
.ic v(xr0c0.q)=1.5 v(xr0c0.qb)=0 v(xr1c0.q)=0 v(xr1c0.qb)=1.5
.ic v(xr2c0.q)=0 v(xr2c0.qb)=1.5 v(xr3c0.q)=0 v(xr3c0.qb)=1.5
.ic v(xr4c0.q)=0 v(xr4c0.qb)=1.5 v(xr5c0.q)=1.5 v(xr5c0.qb)=0
.ic v(xr6c0.q)=1.5 v(xr6c0.qb)=0 v(xr7c0.q)=1.5 v(xr7c0.qb)=0
.ic v(xr8c0.q)=0 v(xr8c0.qb)=1.5 v(xr9c0.q)=0 v(xr9c0.qb)=1.5
.ic v(xr10c0.q)=1.5 v(xr10c0.qb)=0 v(xr11c0.q)=0 v(xr11c0.qb)=1.5
.ic v(xr12c0.q)=1.5 v(xr12c0.qb)=0 v(xr13c0.q)=1.5 v(xr13c0.qb)=0
.ic v(xr14c0.q)=0 v(xr14c0.qb)=1.5 v(xr15c0.q)=1.5 v(xr15c0.qb)=0
.ic v(xr0c1.q)=1.5 v(xr0c1.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)=1.5
.ic v(xr2c1.q)=1.5 v(xr2c1.qb)=0 v(xr3c1.q)=0 v(xr3c1.qb)=1.5
.ic v(xr4c1.q)=1.5 v(xr4c1.qb)=0 v(xr5c1.q)=0 v(xr5c1.qb)=1.5
.ic v(xr6c1.q)=1.5 v(xr6c1.qb)=0 v(xr7c1.q)=0 v(xr7c1.qb)=1.5
.ic v(xr8c1.q)=1.5 v(xr8c1.qb)=0 v(xr9c1.q)=0 v(xr9c1.qb)=1.5
.ic v(xr10c1.q)=1.5 v(xr10c1.qb)=0 v(xr11c1.q)=0 v(xr11c1.qb)=1.5
.ic v(xr12c1.q)=1.5 v(xr12c1.qb)=0 v(xr13c1.q)=0 v(xr13c1.qb)=1.5
.ic v(xr14c1.q)=1.5 v(xr14c1.qb)=0 v(xr15c1.q)=0 v(xr15c1.qb)=1.5

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.option klu
.tran 0.5n 340n

.control
save v(clk) v(wlen) v(xread.le) v(xread.pchb) v(rbl0) v(rbl1) i(vdec) i(vread) v(vddread)
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(dout{$index}) v(wl{$index})
  save @m.xread.xcolumn{$index}.xmpc.msky130_fd_pr__pfet_01v8[id]
  save @m.xread.xcolumn{$index}.xmpk.msky130_fd_pr__pfet_01v8[id]
  save @m.xread.xcolumn{$index}.xmps.msky130_fd_pr__pfet_01v8_lvt[id]
  save v(xr{$index}c0.q) v(xr{$index}c0.qb) v(xr{$index}c1.q) v(xr{$index}c1.qb)
end
run
meas tran supply find v(vddread) at=1n
let half = supply / 2

* Phase order at every edge of the 16 reads
let gap_le_wlen = 1
let gap_wlen_pchb = 1
let gap_pchb_wlen = 1
let n = 1
while n <= 16
  let t0 = 10n + n * 20n - 2n
  let t1 = t0 + 6n
  let tle = -1
  let twf = -1
  let tpf = -1
  meas tran tle when v(xread.le)=$&half fall=1 from=$&t0 to=$&t1
  meas tran twf when v(wlen)=$&half fall=1 from=$&t0 to=$&t1
  meas tran tpf when v(xread.pchb)=$&half fall=1 from=$&t0 to=$&t1
  if (tle < 0) | (twf < 0) | (tpf < 0)
    echo phase edge missing at rising edge $&n
    let gap_le_wlen = -1
  end
  let gap_le_wlen = min(gap_le_wlen, twf - tle)
  let gap_wlen_pchb = min(gap_wlen_pchb, tpf - twf)
  let n = n + 1
end
let n = 0
while n < 16
  let t0 = 20n + n * 20n - 2n
  let t1 = t0 + 6n
  let tpr = -1
  let twr = -1
  meas tran tpr when v(xread.pchb)=$&half rise=1 from=$&t0 to=$&t1
  meas tran twr when v(wlen)=$&half rise=1 from=$&t0 to=$&t1
  if (tpr < 0) | (twr < 0)
    echo phase edge missing at falling edge $&n
    let gap_pchb_wlen = -1
  end
  let gap_pchb_wlen = min(gap_pchb_wlen, twr - tpr)
  let n = n + 1
end
let phase_gap = min(gap_le_wlen, min(gap_wlen_pchb, gap_pchb_wlen))

* Bitline swing from WLEN to half VDD for every 1 read from the cells
let swing = 0
let reads = 0
compose ones0 values 1 0 0 0 0 1 1 1 0 0 1 0 1 1 0 1
compose ones1 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let n = 0
while n < 16
  let t0 = 20n + n * 20n
  let t1 = t0 + 10n
  let twr = -1
  meas tran twr when v(wlen)=$&half rise=1 from=$&t0 to=$&t1
  foreach column 0 1
    let one = ones{$column}[n]
    if one > 0.5
      let tbl = -1
      meas tran tbl when v(rbl{$column})=$&half fall=1 from=$&twr to=$&t1
      if tbl < 0
        let swing = 20n
      else
        let swing = max(swing, tbl - twr)
      end
      let reads = reads + 1
    end
  end
  let n = n + 1
end

* Pulses on the next word line at each rising edge
let glitch = 0
let n = 1
while n < 16
  let t0 = 10n + n * 20n
  let t1 = t0 + 4n
  set row = "$&n"
  meas tran wlmax max v(wl$row) from=$&t0 to=$&t1
  let glitch = max(glitch, wlmax)
  let n = n + 1
end
let glitch = glitch * 1e3

* Energy over the 16 reads
meas tran qdec integ i(vdec) from=10n to=330n
meas tran qread integ i(vread) from=10n to=330n
let energy_dec = -qdec * supply * 1e12
let energy_read = -qread * supply * 1e12

* Bitline share from the precharge, half-keeper and sense pull-up currents
let qbit = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach device xmpc xmpk
    meas tran qdev integ @m.xread.xcolumn{$column}.{$device}.msky130_fd_pr__pfet_01v8[id] from=10n to=330n
    let qbit = qbit + abs(qdev)
  end
  meas tran qdev integ @m.xread.xcolumn{$column}.xmps.msky130_fd_pr__pfet_01v8_lvt[id] from=10n to=330n
  let qbit = qbit + abs(qdev)
end
let energy_bit = qbit * supply * 1e12
let energy_phase = energy_read - energy_bit

let phase_gap = phase_gap * 1e9
let gap_le_wlen = gap_le_wlen * 1e9
let gap_wlen_pchb = gap_wlen_pchb * 1e9
let gap_pchb_wlen = gap_pchb_wlen * 1e9
let swing = swing * 1e9
echo phase_gap_ns = $&phase_gap
echo le_wlen_gap_ns = $&gap_le_wlen
echo wlen_pchb_gap_ns = $&gap_wlen_pchb
echo pchb_wlen_gap_ns = $&gap_pchb_wlen
echo rbl_swing_ns = $&swing
echo energy_decoder_pj = $&energy_dec
echo energy_readout_pj = $&energy_read
echo energy_bitline_pj = $&energy_bit
echo energy_phase_pj = $&energy_phase
echo wordline_glitch_mv = $&glitch

* Output bits against the cells, 5 ns after each rising edge
* The cell states and outputs go onto a 0.5 ns grid, read by index.
set supply_text = "$&supply"
set grid = ( )
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set grid = ( $grid dout{$index} xr{$index}c0.q xr{$index}c0.qb xr{$index}c1.q xr{$index}c1.qb )
end
linearize $grid
let dt = 0.5n
let supply = $supply_text
let half = supply / 2
let bit_errors = 0
let unsettled = 0
let flips = 0
let spread = 0

* Cell columns want the state that each cell holds at its read
compose set0 values 1 0 0 0 0 1 1 1 0 0 1 0 1 1 0 1
compose set1 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let want0 = set0 * 0
let want1 = set1 * 0
foreach column 0 1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let k = floor((35n + $row * 20n) / dt + 0.5)
    let e = v(xr{$row}c{$column}.q)[k] - v(xr{$row}c{$column}.qb)[k]
    let want{$column}[$row] = e gt 0
    let unsettled = unsettled + (abs(e) lt half)
    let flips = flips + (want{$column}[$row] ne set{$column}[$row])
  end
end

* Tied columns want their pattern
compose want2 values 0 1 1 0 1 0 0 1 0 0 1 1 1 1 0 0
compose want3 values 1 1 1 1 0 0 0 0 0 1 0 0 1 0 1 1
compose want4 values 1 0 0 1 1 1 0 0 0 1 0 1 0 1 1 0
compose want5 values 1 1 1 0 0 0 1 1 1 0 0 0 1 0 0 1
compose want6 values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0
compose want7 values 0 1 0 1 0 0 0 1 1 0 1 0 0 1 1 1
compose want8 values 1 0 1 1 1 0 0 0 1 1 0 1 0 0 1 0
compose want9 values 0 1 0 0 1 0 1 1 0 1 1 0 0 1 0 1
compose want10 values 0 0 0 1 0 0 0 0 1 1 0 0 1 1 1 0
compose want11 values 0 0 1 0 0 1 1 1 1 0 0 1 0 0 1 1
compose want12 values 1 1 0 1 0 1 1 0 1 1 1 1 1 0 0 0
compose want13 values 1 0 1 0 1 1 0 0 1 0 1 1 0 0 0 1
compose want14 values 0 0 1 1 0 1 0 1 0 1 1 0 1 0 1 0
compose want15 values 1 1 1 0 1 0 0 1 0 1 1 1 0 1 0 0

foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let n = 0
  while n < 16
    let k = floor((35n + n * 20n) / dt + 0.5)
    let d = v(dout{$column})[k]
    let bit_errors = bit_errors + ((d gt half) ne want{$column}[n]) + (abs(d - half) lt 0.3 * supply)
    let spread = max(spread, abs(d - half))
    let n = n + 1
  end
end

echo bit_errors = $&bit_errors
echo unsettled_cells = $&unsettled
echo state_flips = $&flips
echo dout_margin_v = $&spread
rusage time
.endc

.end

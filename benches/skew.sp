hakpuf cell systematic skew with array loads

* ---------------------------------------------------------------------------
* skew.sp    input-referred systematic skew on a rail ramp
* ---------------------------------------------------------------------------

* Supplies and sequence
VDD   vdd   0 {vdd}
VRAMP vpufs 0 PWL(0 0 100n 0 1.1u {vdd} 1.3u {vdd} 1.35u 0 1.8u 0 2.8u {vdd} 3u {vdd})
RPUF  vpufs vpuf 100
VCLR  clrs  0 PWL(0 {vdd} 95n {vdd} 100n 0 1.3u 0 1.305u {vdd} 1.795u {vdd} 1.8u 0)
RCLR  clrs  clr 1k
RWL   wl    0 1k

* Bitline precharged through the precharge device resistance
VRBL  rbls  0 {vdd}
RRBL  rbls  rbl 2k
CWRBL rbl   0 8.6f
CWWL  wl    0 12.5f

* Cell under test, probe and the rest of its column
* The probe holds Q - QB at 0 in the first power-up and at 1 mV in the second. The first
* probe current over the difference of the two is the skew in mV along the ramp.
xcell rbl wl clr vpuf vdd 0 hakpuf_cell
VX    vx    0 PWL(0 0 1.8u 0 1.81u 1m)
EP    ep    xcell.qb vx 0 1
VP    xcell.q ep 0
x1  rbl wl clr vpuf vdd 0 hakpuf_cell
x2  rbl wl clr vpuf vdd 0 hakpuf_cell
x3  rbl wl clr vpuf vdd 0 hakpuf_cell
x4  rbl wl clr vpuf vdd 0 hakpuf_cell
x5  rbl wl clr vpuf vdd 0 hakpuf_cell
x6  rbl wl clr vpuf vdd 0 hakpuf_cell
x7  rbl wl clr vpuf vdd 0 hakpuf_cell
x8  rbl wl clr vpuf vdd 0 hakpuf_cell
x9  rbl wl clr vpuf vdd 0 hakpuf_cell
x10 rbl wl clr vpuf vdd 0 hakpuf_cell
x11 rbl wl clr vpuf vdd 0 hakpuf_cell
x12 rbl wl clr vpuf vdd 0 hakpuf_cell
x13 rbl wl clr vpuf vdd 0 hakpuf_cell
x14 rbl wl clr vpuf vdd 0 hakpuf_cell
x15 rbl wl clr vpuf vdd 0 hakpuf_cell

.option klu

.control
save vdd vpuf i(vp)
tran 1n 3u 0 0.5n

* Align the two ramps
linearize
let first  = i(vp)[100,1100]
let second = i(vp)[1800,2800]
let rail   = v(vpuf)[100,1100]
let supply = v(vdd)[0]
let conductance = second - first
let skew = -first / conductance

* Deciding window
* Cells with mismatch decide between 0.15 and 0.6 of the rail over the corners. Points
* where the latch is not yet regenerating, with under 1 % of the window's peak
* conductance, are left out because the ratio there is undefined.
let inside = (rail ge 0.15 * supply) * (rail le 0.6 * supply)
let peak = vecmax(conductance * inside)
let inside = inside * (conductance ge 0.01 * peak)
let skew_mv = vecmax(abs(skew) * inside)
echo skew_mv = $&skew_mv
.endc

.end

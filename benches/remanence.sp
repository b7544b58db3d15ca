hakpuf cell remanence kick after a read

* ---------------------------------------------------------------------------
* remanence.sp    read-node kick at the power-up after a read
* ---------------------------------------------------------------------------

* Supplies and sequence
VDD   vdd   0 {vdd}
VRAMP vpufs 0 PWL(0 0 100n 0 1.1u {vdd} 1.3u {vdd} 1.35u 0 1.8u 0 2.8u {vdd} 3.1u {vdd} 3.15u 0 3.6u 0 4.6u {vdd} 4.8u {vdd})
RPUF  vpufs vpuf 100
VCLR  clrs  0 PWL(0 {vdd} 95n {vdd} 100n 0 1.3u 0 1.305u {vdd} 1.795u {vdd} 1.8u 0 3.1u 0 3.105u {vdd} 3.595u {vdd} 3.6u 0)
RCLR  clrs  clr 1k
VWL   wls   0 PWL(0 0 2.95u 0 2.955u {vdd} 3.05u {vdd} 3.055u 0)
RWL   wls   wl 1k

* Bitline precharged through the precharge device resistance
VRBL  rbls  0 {vdd}
RRBL  rbls  rbl 2k
CWRBL rbl   0 8.6f

* Cell under test and probe
* The probe holds Q - QB at 0 in the power-ups at 100 ns and 3.6 us, and at 1 mV in the one
* at 1.8 us, which gives the conductance per mV. Its current over that conductance is the
* input-referred imbalance, and the third power-up minus the first is the kick of the read.
* The probe swings to -VDD for the read so that Q = 0 and RN charges from RBL.
xcell rbl wl clr vpuf vdd 0 hakpuf_cell
VX    vx    0 PWL(0 0 1.8u 0 1.81u 1m 2.85u 1m 2.9u {-vdd} 3.1u {-vdd} 3.15u 0)
EP    ep    xcell.qb vx 0 1
VP    xcell.q ep 0

.option klu

.control
save vdd vpuf i(vp) xcell.rn
tran 1n 4.8u 0 0.5n

* Read node before the third power-up
meas tran rn_read_v find v(xcell.rn) at=3.04u
meas tran rn_left_v find v(xcell.rn) at=3.59u

* Align the three ramps
linearize
let first  = i(vp)[100,1100]
let second = i(vp)[1800,2800]
let third  = i(vp)[3600,4600]
let rail   = v(vpuf)[100,1100]
let supply = v(vdd)[0]
let conductance = second - first
let skew = -first / conductance
let kick = -(third - first) / conductance

* Deciding window
* Cells with mismatch decide between 0.15 and 0.6 of the rail over the corners. Points
* where the latch is not yet regenerating, with under 1 % of the window's peak
* conductance, are left out because the ratio there is undefined.
let inside = (rail ge 0.15 * supply) * (rail le 0.6 * supply)
let peak = vecmax(conductance * inside)
let inside = inside * (conductance ge 0.01 * peak)
let kick_mv = vecmax(abs(kick) * inside)
let skew_mv = vecmax(abs(skew) * inside)
echo skew_mv = $&skew_mv
echo kick_mv = $&kick_mv
.endc

.end

hakpuf cell noise held at the deciding rail

* ---------------------------------------------------------------------------
* cell_noise.sp    regeneration and clamp reset noise of one cell
* ---------------------------------------------------------------------------

* Deciding rail and decision window at tt, seed 1, from cell_ramp. The
* cell_ratio bench replaces both lines with the figures of its own ramp.
.param decide = 0.619
.param window = 191n

* Supply and held rail
VDD   vdd   0 {vdd}
VRAIL vpuf  0 {decide} ac 1
VWIN  win   0 {window}
BTEMP kelvin 0 V = temper + 273.15

* Idle word line, bitline and clamp driver
RWL   wl    0   1k
CWWL  wl    0   12.5f
RRBL  rbl   vdd 2k
CWRBL rbl   0   8.6f
RCLR  clr   0   1k

* ---------------------------------------------------------------------------
* Held cell
* ---------------------------------------------------------------------------

* LT shorts Q to QB at DC only, so the operating point is the metastable one
* and .noise sees the latch linearised there, with its regeneration pole.
xn    rbl wl clr vpuf vdd 0 hakpuf_cell
LT    xn.q xn.qb 1e6

* ---------------------------------------------------------------------------
* Node capacitance
* ---------------------------------------------------------------------------

* Rail at ground and clamps released at 1 ns, as the storage nodes are left
* when CLR falls. 50 aC goes into Q at 2 ns and into QB at 12 ns, each over 1 ns.
VCLRC clrc  0 pwl(0 {vdd} 0.5n {vdd} 1n 0)
RCLRC clrc  clrk 1k
xc    rbl wl clrk 0 vdd 0 hakpuf_cell
IQ    0 xc.q  pwl(0 0 2n 0 2.01n 50n 3.01n 50n 3.02n 0)
IQB   0 xc.qb pwl(0 0 12n 0 12.01n 50n 13.01n 50n 13.02n 0)

.control
op
let held = 1e3 * abs(v(xn.q) - v(xn.qb))
echo held_imbalance_mv = $&held
let window = v(win)
let kelvin = v(kelvin)
set window = $&window
set kelvin = $&kelvin

* Regeneration noise, an estimate
* Transient devices are silent, so the thermal and flicker noise of the held
* latch comes from .noise of Q - QB, which is already referred to the tie like
* the offset. The ramp sets the band in two ways. It sets the deciding rail, and
* with it the latch's regeneration pole G / (2 pi C), which rolls the spectrum
* off. It also lets the cell gather noise only over the decision window, from
* the clamp release to the deciding rail, which averages the noise with a
* sinc^2 weight (noise bandwidth 1 / (2 window)). Noise below 1 kHz is a drift
* between reads rather than noise within one.
noise v(xn.q, xn.qb) vrail dec 50 1e3 1e12 1
setplot noise1
let angle = pi * frequency * $window
let weight = (sin(angle) / angle) ^ 2
let band = onoise_spectrum * onoise_spectrum * weight
let total = integ(band)
let regen = 1e3 * sqrt(total[length(total) - 1])
let plain = integ(onoise_spectrum * onoise_spectrum)
let pole = 1e3 * sqrt(plain[length(plain) - 1])
echo regen_noise_mv = $&regen
echo pole_noise_mv = $&pole

* Storage node capacitance from a known charge
tran 10p 20n 0 10p
linearize
let q_step = v(xc.q)[600] - v(xc.q)[190]
let qb_step = v(xc.qb)[1600] - v(xc.qb)[1190]
let charge = 50n * 1n
let cap_q = charge / q_step
let cap_qb = charge / qb_step
let cap_q_ff = 1e15 * cap_q
let cap_qb_ff = 1e15 * cap_qb
echo node_cap_ff = $&cap_q_ff
echo node_cap_qb_ff = $&cap_qb_ff

* Clamp reset noise of Q - QB, sqrt(kT/C) of each node in quadrature
let reset = 1e3 * sqrt(1.380649e-23 * $kelvin * (1 / cap_q + 1 / cap_qb))
echo reset_noise_mv = $&reset
.endc

.end

hakpuf cell offset spread and regeneration noise

* ---------------------------------------------------------------------------
* cell_offset.sp    offset spread and noise at the deciding rail
* ---------------------------------------------------------------------------

* Supplies and controls
VDD   vdd   0 {vdd}
VRAMP vramp 0 PWL(0 0 100n 0 1.1u {vdd})
VDIS  dis   0 PWL(0 {vdd} 95n {vdd} 100n 0)
VDEC  vdec  0 0.8
VRBL  rbl   0 {vdd}
VSWP  sweep 0 0

* Bitline wire estimate, one column of 16 cells
CWRBL rbl 0 8.6f

* Free cells on a rail ramp
* The mean rail at which their Q - QB reaches 50 mV is the deciding rail.
xf0  rbl 0 dis vramp vdd 0 hakpuf_cell
xf1  rbl 0 dis vramp vdd 0 hakpuf_cell
xf2  rbl 0 dis vramp vdd 0 hakpuf_cell
xf3  rbl 0 dis vramp vdd 0 hakpuf_cell
xf4  rbl 0 dis vramp vdd 0 hakpuf_cell
xf5  rbl 0 dis vramp vdd 0 hakpuf_cell
xf6  rbl 0 dis vramp vdd 0 hakpuf_cell
xf7  rbl 0 dis vramp vdd 0 hakpuf_cell
xf8  rbl 0 dis vramp vdd 0 hakpuf_cell
xf9  rbl 0 dis vramp vdd 0 hakpuf_cell
xf10 rbl 0 dis vramp vdd 0 hakpuf_cell
xf11 rbl 0 dis vramp vdd 0 hakpuf_cell
xf12 rbl 0 dis vramp vdd 0 hakpuf_cell
xf13 rbl 0 dis vramp vdd 0 hakpuf_cell
xf14 rbl 0 dis vramp vdd 0 hakpuf_cell
xf15 rbl 0 dis vramp vdd 0 hakpuf_cell

* Probed cells at the deciding rail
* Each probe forces Q - QB to the sweep voltage, so its current crosses zero at the offset.
xp0  rbl 0 0 vdec vdd 0 hakpuf_cell
EP0  ep0 xp0.qb sweep 0 1
VP0  xp0.q ep0 0
xp1  rbl 0 0 vdec vdd 0 hakpuf_cell
EP1  ep1 xp1.qb sweep 0 1
VP1  xp1.q ep1 0
xp2  rbl 0 0 vdec vdd 0 hakpuf_cell
EP2  ep2 xp2.qb sweep 0 1
VP2  xp2.q ep2 0
xp3  rbl 0 0 vdec vdd 0 hakpuf_cell
EP3  ep3 xp3.qb sweep 0 1
VP3  xp3.q ep3 0
xp4  rbl 0 0 vdec vdd 0 hakpuf_cell
EP4  ep4 xp4.qb sweep 0 1
VP4  xp4.q ep4 0
xp5  rbl 0 0 vdec vdd 0 hakpuf_cell
EP5  ep5 xp5.qb sweep 0 1
VP5  xp5.q ep5 0
xp6  rbl 0 0 vdec vdd 0 hakpuf_cell
EP6  ep6 xp6.qb sweep 0 1
VP6  xp6.q ep6 0
xp7  rbl 0 0 vdec vdd 0 hakpuf_cell
EP7  ep7 xp7.qb sweep 0 1
VP7  xp7.q ep7 0
xp8  rbl 0 0 vdec vdd 0 hakpuf_cell
EP8  ep8 xp8.qb sweep 0 1
VP8  xp8.q ep8 0
xp9  rbl 0 0 vdec vdd 0 hakpuf_cell
EP9  ep9 xp9.qb sweep 0 1
VP9  xp9.q ep9 0
xp10 rbl 0 0 vdec vdd 0 hakpuf_cell
EP10 ep10 xp10.qb sweep 0 1
VP10 xp10.q ep10 0
xp11 rbl 0 0 vdec vdd 0 hakpuf_cell
EP11 ep11 xp11.qb sweep 0 1
VP11 xp11.q ep11 0
xp12 rbl 0 0 vdec vdd 0 hakpuf_cell
EP12 ep12 xp12.qb sweep 0 1
VP12 xp12.q ep12 0
xp13 rbl 0 0 vdec vdd 0 hakpuf_cell
EP13 ep13 xp13.qb sweep 0 1
VP13 xp13.q ep13 0
xp14 rbl 0 0 vdec vdd 0 hakpuf_cell
EP14 ep14 xp14.qb sweep 0 1
VP14 xp14.q ep14 0
xp15 rbl 0 0 vdec vdd 0 hakpuf_cell
EP15 ep15 xp15.qb sweep 0 1
VP15 xp15.q ep15 0

* Noise cell with a differential test current
xn rbl 0 0 vdec vdd 0 hakpuf_cell
IN xn.qb xn.q dc 0 ac 1

* KLU breaks .noise, so the sparse solver is used
.option sparse

.control

* Deciding rail
tran 1n 1.1u
let vsum = 0
let count = 0
let d0 = abs(xf0.q - xf0.qb)
meas tran vd0 find v(vramp) when d0=0.05
if vd0 > 0
  let vsum = vsum + vd0
  let count = count + 1
end
let d1 = abs(xf1.q - xf1.qb)
meas tran vd1 find v(vramp) when d1=0.05
if vd1 > 0
  let vsum = vsum + vd1
  let count = count + 1
end
let d2 = abs(xf2.q - xf2.qb)
meas tran vd2 find v(vramp) when d2=0.05
if vd2 > 0
  let vsum = vsum + vd2
  let count = count + 1
end
let d3 = abs(xf3.q - xf3.qb)
meas tran vd3 find v(vramp) when d3=0.05
if vd3 > 0
  let vsum = vsum + vd3
  let count = count + 1
end
let d4 = abs(xf4.q - xf4.qb)
meas tran vd4 find v(vramp) when d4=0.05
if vd4 > 0
  let vsum = vsum + vd4
  let count = count + 1
end
let d5 = abs(xf5.q - xf5.qb)
meas tran vd5 find v(vramp) when d5=0.05
if vd5 > 0
  let vsum = vsum + vd5
  let count = count + 1
end
let d6 = abs(xf6.q - xf6.qb)
meas tran vd6 find v(vramp) when d6=0.05
if vd6 > 0
  let vsum = vsum + vd6
  let count = count + 1
end
let d7 = abs(xf7.q - xf7.qb)
meas tran vd7 find v(vramp) when d7=0.05
if vd7 > 0
  let vsum = vsum + vd7
  let count = count + 1
end
let d8 = abs(xf8.q - xf8.qb)
meas tran vd8 find v(vramp) when d8=0.05
if vd8 > 0
  let vsum = vsum + vd8
  let count = count + 1
end
let d9 = abs(xf9.q - xf9.qb)
meas tran vd9 find v(vramp) when d9=0.05
if vd9 > 0
  let vsum = vsum + vd9
  let count = count + 1
end
let d10 = abs(xf10.q - xf10.qb)
meas tran vd10 find v(vramp) when d10=0.05
if vd10 > 0
  let vsum = vsum + vd10
  let count = count + 1
end
let d11 = abs(xf11.q - xf11.qb)
meas tran vd11 find v(vramp) when d11=0.05
if vd11 > 0
  let vsum = vsum + vd11
  let count = count + 1
end
let d12 = abs(xf12.q - xf12.qb)
meas tran vd12 find v(vramp) when d12=0.05
if vd12 > 0
  let vsum = vsum + vd12
  let count = count + 1
end
let d13 = abs(xf13.q - xf13.qb)
meas tran vd13 find v(vramp) when d13=0.05
if vd13 > 0
  let vsum = vsum + vd13
  let count = count + 1
end
let d14 = abs(xf14.q - xf14.qb)
meas tran vd14 find v(vramp) when d14=0.05
if vd14 > 0
  let vsum = vsum + vd14
  let count = count + 1
end
let d15 = abs(xf15.q - xf15.qb)
meas tran vd15 find v(vramp) when d15=0.05
if vd15 > 0
  let vsum = vsum + vd15
  let count = count + 1
end
let vdecide = vsum / count
echo deciding_rail_v = $&vdecide
alter vdec dc = vdecide

* Offset sweep
dc vswp -0.4 0.4 1m
let osum = 0
let osq = 0
meas dc off0 find v(sweep) when i(vp0)=0
let offset_mv = 1000 * off0
echo offset_mv = $&offset_mv
let osum = osum + off0
let osq = osq + off0 * off0
meas dc off1 find v(sweep) when i(vp1)=0
let offset_mv = 1000 * off1
echo offset_mv = $&offset_mv
let osum = osum + off1
let osq = osq + off1 * off1
meas dc off2 find v(sweep) when i(vp2)=0
let offset_mv = 1000 * off2
echo offset_mv = $&offset_mv
let osum = osum + off2
let osq = osq + off2 * off2
meas dc off3 find v(sweep) when i(vp3)=0
let offset_mv = 1000 * off3
echo offset_mv = $&offset_mv
let osum = osum + off3
let osq = osq + off3 * off3
meas dc off4 find v(sweep) when i(vp4)=0
let offset_mv = 1000 * off4
echo offset_mv = $&offset_mv
let osum = osum + off4
let osq = osq + off4 * off4
meas dc off5 find v(sweep) when i(vp5)=0
let offset_mv = 1000 * off5
echo offset_mv = $&offset_mv
let osum = osum + off5
let osq = osq + off5 * off5
meas dc off6 find v(sweep) when i(vp6)=0
let offset_mv = 1000 * off6
echo offset_mv = $&offset_mv
let osum = osum + off6
let osq = osq + off6 * off6
meas dc off7 find v(sweep) when i(vp7)=0
let offset_mv = 1000 * off7
echo offset_mv = $&offset_mv
let osum = osum + off7
let osq = osq + off7 * off7
meas dc off8 find v(sweep) when i(vp8)=0
let offset_mv = 1000 * off8
echo offset_mv = $&offset_mv
let osum = osum + off8
let osq = osq + off8 * off8
meas dc off9 find v(sweep) when i(vp9)=0
let offset_mv = 1000 * off9
echo offset_mv = $&offset_mv
let osum = osum + off9
let osq = osq + off9 * off9
meas dc off10 find v(sweep) when i(vp10)=0
let offset_mv = 1000 * off10
echo offset_mv = $&offset_mv
let osum = osum + off10
let osq = osq + off10 * off10
meas dc off11 find v(sweep) when i(vp11)=0
let offset_mv = 1000 * off11
echo offset_mv = $&offset_mv
let osum = osum + off11
let osq = osq + off11 * off11
meas dc off12 find v(sweep) when i(vp12)=0
let offset_mv = 1000 * off12
echo offset_mv = $&offset_mv
let osum = osum + off12
let osq = osq + off12 * off12
meas dc off13 find v(sweep) when i(vp13)=0
let offset_mv = 1000 * off13
echo offset_mv = $&offset_mv
let osum = osum + off13
let osq = osq + off13 * off13
meas dc off14 find v(sweep) when i(vp14)=0
let offset_mv = 1000 * off14
echo offset_mv = $&offset_mv
let osum = osum + off14
let osq = osq + off14 * off14
meas dc off15 find v(sweep) when i(vp15)=0
let offset_mv = 1000 * off15
echo offset_mv = $&offset_mv
let osum = osum + off15
let osq = osq + off15 * off15
let omean = osum / 16
let osigma = 1000 * sqrt(osq / 16 - omean * omean)
echo offset_sigma_mv = $&osigma
set sigma = $&osigma

* Regeneration noise, an estimate from .noise
* The latch is linearised at its metastable point, and its own pole limits the band,
* so Q - QB noise from 1 kHz up is what a power-up sees.
noise v(xn.q, xn.qb) in dec 20 1e3 1e12 1
let noise_mv = 1000 * onoise_total
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let h0 = gain[0]
let k = 0
while k < length(frequency) - 1
  if gain[k] < h0 / sqrt(2)
    break
  end
  let k = k + 1
end
let bandwidth = frequency[k]
let ratio = $sigma / noise2.noise_mv
echo regen_bandwidth_hz = $&bandwidth
echo noise_mv = $&noise2.noise_mv
echo offset_to_noise = $&ratio
.endc

.end

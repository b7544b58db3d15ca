hakpuf ramp driver Miller loop, phase margin on the ramp
* ---------------------------------------------------------------------------
* ramp_loop.sp    loop gain of the header and CM around HG
* ---------------------------------------------------------------------------

* Supply
VDD      vdd     0       {vdd}

* PWR through a source resistance, rising at 20 ns. The operating point
* holds the powered-down state, so the idle time before the edge is short.
VPWR     pwrs    0       pwl(0 0 20n 0 20.3n {vdd})
RPWR     pwrs    pwr     500
CPWR     pwr     0       0.3p

* ---------------------------------------------------------------------------
* Ramp driver and array, HG broken for the loop probe
* ---------------------------------------------------------------------------

xramp    vdd 0 pwr hg vpuf dis wake hakpuf_ramp

* Word lines low, bitlines held high as by an idle precharge PMOS
xcore    vdd 0 vpuf hgh dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ hakpuf_core
RP0      rbl0    vdd     2k
RP1      rbl1    vdd     2k
RP2      rbl2    vdd     2k
RP3      rbl3    vdd     2k
RP4      rbl4    vdd     2k
RP5      rbl5    vdd     2k
RP6      rbl6    vdd     2k
RP7      rbl7    vdd     2k
RP8      rbl8    vdd     2k
RP9      rbl9    vdd     2k
RP10     rbl10   vdd     2k
RP11     rbl11   vdd     2k
RP12     rbl12   vdd     2k
RP13     rbl13   vdd     2k
RP14     rbl14   vdd     2k
RP15     rbl15   vdd     2k

* Sequencer input load on WAKE
CWAKE    wake    0       5f

* Loop probe between the ramp's HG and the header gate, both zero at DC
VI       hgh     hg      dc 0    ac 1
II       0       hg      dc 0    ac 0

* Operating point holds. The 1 GH chokes carry the idle state's zero current
* through the transient, so the ramp runs free. For the AC runs their
* sources are set to HG and VPUF at a point of the ramp, which gives the
* header, the sink and every cell the terminal voltages that they had there.
* Above 1 kHz the chokes are open against every node of the loop.
LHG      hg      hgset   1G
VHGSET   hgset   0       {vdd}
LPUF     vpuf    vpufset 1G
VPUFSET  vpufset 0       0

.option klu

.control
save v(hg) v(vpuf) v(wake)
let supply = @vdd[dc]
let half = supply / 2

* Ramp, paused with VPUF at one, two and three quarters of VDD
let level = 0.25 * supply
stop when v(vpuf) > $&level
tran 1n 4u
foreach quarter 1 2 3
  let level = $quarter * supply / 4
  let last = length(time) - 1
  if v(vpuf)[last] lt level
    delete all
    stop when v(vpuf) > $&level
    resume
  end
  let last = length(time) - 1
  let point = v(vpuf)[last]
  let gate = v(hg)[last]
  let awake = v(wake)[last] gt half
  if $quarter = 1
    set point_1 = "$&point"
    set gate_1 = "$&gate"
    set awake_1 = "$&awake"
  end
  if $quarter = 2
    set point_2 = "$&point"
    set gate_2 = "$&gate"
    set awake_2 = "$&awake"
  end
  if $quarter = 3
    set point_3 = "$&point"
    set gate_3 = "$&gate"
    set awake_3 = "$&awake"
  end
end

* Loop gain at each point, PWR high. Each analysis makes a new plot, so the
* running results are kept in variables.
alter @vpwr[pwl] = [ 0 $&supply 1 $&supply ]
delete all
save v(hg) v(hgh) vi#branch
set worst = 360
set worst_hz = 0
set failed = 0
foreach quarter 1 2 3

* A control variable's name can't be built from another, so each point is
* copied by hand
  if $quarter = 1
    set point = $point_1
    set gate = $gate_1
    set awake = $awake_1
  end
  if $quarter = 2
    set point = $point_2
    set gate = $gate_2
    set awake = $awake_2
  end
  if $quarter = 3
    set point = $point_3
    set gate = $gate_3
    set awake = $awake_3
  end
  if $awake
    echo WAKE rose before VPUF reached $quarter quarters of VDD
    set failed = 1
  end
  alter vhgset dc = $gate
  alter vpufset dc = $point

* Middlebrook's double injection, voltage then current
  alter vi ac = 1
  alter ii ac = 0
  ac dec 20 1k 10G
  let tv = -v(hg) / v(hgh)
  set voltage_plot = "$curplot"
  alter vi ac = 0
  alter ii ac = 1
  ac dec 20 1k 10G
  let ib = -vi#branch
  let ti = (1 - ib) / ib
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain = mag(loop)
  let phase = cph(loop) * 180 / pi
  let hz = real(frequency)

* Each fall of the loop gain through 1, interpolated in log frequency
  let n = length(hz)
  let crossings = 0
  let i = 1
  while i lt n
    if (gain[i - 1] ge 1) and (gain[i] lt 1)
      let step = log10(gain[i - 1]) / (log10(gain[i - 1]) - log10(gain[i]))
      let f = hz[i - 1] * (hz[i] / hz[i - 1]) ^ step
      let margin = 180 + phase[i - 1] + step * (phase[i] - phase[i - 1])
      echo VPUF $point V, HG $gate V: unity gain at $&f Hz, margin $&margin deg
      if margin lt $worst
        set worst = "$&margin"
        set worst_hz = "$&f"
      end
      let crossings = crossings + 1
    end
    let i = i + 1
  end
* A loop whose gain stays under 1 over the whole band cannot ring, so that
* point needs no margin. This happens at fs early in the ramp and at sf and
* fs near its top, where the header leaves saturation.
  if crossings eq 0
    if gain[0] lt 1
      echo VPUF $point V, HG $gate V: loop gain under 1 from 1 kHz to 10 GHz
    else
      echo no fall through unity gain from 1 kHz to 10 GHz at VPUF = $point V
      set failed = 1
    end
  end
  if gain[n - 1] ge 1
    echo loop gain still above 1 at 10 GHz at VPUF = $point V
    set failed = 1
  end
end

* A point that could not be judged prints no margin, which fails the row,
* and so does a ramp on which the loop gain never reached 1.
if $worst = 360
  echo no point of the ramp reached unity loop gain
  set failed = 1
end
if $failed eq 0
  let phase_margin_deg = $worst
  let unity_gain_mhz = $worst_hz / 1e6
  echo phase_margin_deg = $&phase_margin_deg
  echo unity_gain_mhz = $&unity_gain_mhz
end
.endc

.end

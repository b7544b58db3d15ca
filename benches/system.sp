hakpuf sequencer RTL and macro in one power-up and readout
* ---------------------------------------------------------------------------
* system.sp    sequencer RTL through d_cosim with the whole macro
* ---------------------------------------------------------------------------

* The command that runs this deck includes the models, the blocks and the
* macro top, and compiles the sequencer into hakpuf_seq_cosim.vvp here.

* Schedule
* CLK rises at 10 ns + k * 20 ns from the start. RST_N rises at 25 ns, the
* off time after reset ends at the edge of 490 ns, and the request held from
* 300 ns raises PWR on the edge of 510 ns. The sequencer then runs alone.
* The run ends at 2.8 us, 70 ns after the energy window closes for the later
* of the two seeds at tt (PWR high for 1.72 us). A stop condition can't end
* it earlier because ngspice faults with d_cosim and stop. A window that
* ends after the run prints no energy, which fails system_energy.
.param tclk = 20n
.param trst = 25n
.param treq = 300n
.param tdrop = 700n
.param tend = 2800n
.param tco  = 4.154n
.csparam tclk = {tclk}
.csparam tend = {tend}

* Supply
VDD vdd 0 {vdd}

* Clock, reset and request
VCLK  clks 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
RCLK  clks clk 500
VRST  rst_n 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
VREQ  req   0 pwl(0 0 {treq} 0 {treq + 0.2n} {vdd} {tdrop} {vdd} {tdrop + 0.2n} 0)

* Macro
xmacro vdd 0 clk pwr ren a0 a1 a2 a3 wake
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hakpuf

* Sequencer input loads, flip-flop and wire
CWAKE  wake   0 5f
CDOUT0  dout0  0 10f
CDOUT1  dout1  0 10f
CDOUT2  dout2  0 10f
CDOUT3  dout3  0 10f
CDOUT4  dout4  0 10f
CDOUT5  dout5  0 10f
CDOUT6  dout6  0 10f
CDOUT7  dout7  0 10f
CDOUT8  dout8  0 10f
CDOUT9  dout9  0 10f
CDOUT10 dout10 0 10f
CDOUT11 dout11 0 10f
CDOUT12 dout12 0 10f
CDOUT13 dout13 0 10f
CDOUT14 dout14 0 10f
CDOUT15 dout15 0 10f

* Into the sequencer
* A 1 ps bridge at half the supply adds no delay and no unknown window of
* its own, so the macro's hold margins are judged as drawn.
ain [clk rst_n req wake
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ]
+ [
+ d_clk d_rst_n d_req d_wake d_dout15 d_dout14 d_dout13 d_dout12
+ d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4
+ d_dout3 d_dout2 d_dout1 d_dout0 ]
+ sample
.model sample adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p

* Sequencer
* Its outputs leave 4.154 ns after the clock edge, the flow's clock to output
* at the slow corner. Ports are listed most significant bit first.
aseq [
+ d_clk d_rst_n d_req d_wake d_dout15 d_dout14 d_dout13 d_dout12
+ d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4
+ d_dout3 d_dout2 d_dout1 d_dout0 ]
+ [
+ d_ready d_busy d_done d_id_valid d_health_fail d_wake_timeout d_ones8 d_ones7
+ d_ones6 d_ones5 d_ones4 d_ones3 d_ones2 d_ones1 d_ones0 d_w0b15
+ d_w0b14 d_w0b13 d_w0b12 d_w0b11 d_w0b10 d_w0b9 d_w0b8 d_w0b7
+ d_w0b6 d_w0b5 d_w0b4 d_w0b3 d_w0b2 d_w0b1 d_w0b0 d_w1b15
+ d_w1b14 d_w1b13 d_w1b12 d_w1b11 d_w1b10 d_w1b9 d_w1b8 d_w1b7
+ d_w1b6 d_w1b5 d_w1b4 d_w1b3 d_w1b2 d_w1b1 d_w1b0 d_w2b15
+ d_w2b14 d_w2b13 d_w2b12 d_w2b11 d_w2b10 d_w2b9 d_w2b8 d_w2b7
+ d_w2b6 d_w2b5 d_w2b4 d_w2b3 d_w2b2 d_w2b1 d_w2b0 d_w3b15
+ d_w3b14 d_w3b13 d_w3b12 d_w3b11 d_w3b10 d_w3b9 d_w3b8 d_w3b7
+ d_w3b6 d_w3b5 d_w3b4 d_w3b3 d_w3b2 d_w3b1 d_w3b0 d_w4b15
+ d_w4b14 d_w4b13 d_w4b12 d_w4b11 d_w4b10 d_w4b9 d_w4b8 d_w4b7
+ d_w4b6 d_w4b5 d_w4b4 d_w4b3 d_w4b2 d_w4b1 d_w4b0 d_w5b15
+ d_w5b14 d_w5b13 d_w5b12 d_w5b11 d_w5b10 d_w5b9 d_w5b8 d_w5b7
+ d_w5b6 d_w5b5 d_w5b4 d_w5b3 d_w5b2 d_w5b1 d_w5b0 d_w6b15
+ d_w6b14 d_w6b13 d_w6b12 d_w6b11 d_w6b10 d_w6b9 d_w6b8 d_w6b7
+ d_w6b6 d_w6b5 d_w6b4 d_w6b3 d_w6b2 d_w6b1 d_w6b0 d_w7b15
+ d_w7b14 d_w7b13 d_w7b12 d_w7b11 d_w7b10 d_w7b9 d_w7b8 d_w7b7
+ d_w7b6 d_w7b5 d_w7b4 d_w7b3 d_w7b2 d_w7b1 d_w7b0 d_w8b15
+ d_w8b14 d_w8b13 d_w8b12 d_w8b11 d_w8b10 d_w8b9 d_w8b8 d_w8b7
+ d_w8b6 d_w8b5 d_w8b4 d_w8b3 d_w8b2 d_w8b1 d_w8b0 d_w9b15
+ d_w9b14 d_w9b13 d_w9b12 d_w9b11 d_w9b10 d_w9b9 d_w9b8 d_w9b7
+ d_w9b6 d_w9b5 d_w9b4 d_w9b3 d_w9b2 d_w9b1 d_w9b0 d_w10b15
+ d_w10b14 d_w10b13 d_w10b12 d_w10b11 d_w10b10 d_w10b9 d_w10b8 d_w10b7
+ d_w10b6 d_w10b5 d_w10b4 d_w10b3 d_w10b2 d_w10b1 d_w10b0 d_w11b15
+ d_w11b14 d_w11b13 d_w11b12 d_w11b11 d_w11b10 d_w11b9 d_w11b8 d_w11b7
+ d_w11b6 d_w11b5 d_w11b4 d_w11b3 d_w11b2 d_w11b1 d_w11b0 d_w12b15
+ d_w12b14 d_w12b13 d_w12b12 d_w12b11 d_w12b10 d_w12b9 d_w12b8 d_w12b7
+ d_w12b6 d_w12b5 d_w12b4 d_w12b3 d_w12b2 d_w12b1 d_w12b0 d_w13b15
+ d_w13b14 d_w13b13 d_w13b12 d_w13b11 d_w13b10 d_w13b9 d_w13b8 d_w13b7
+ d_w13b6 d_w13b5 d_w13b4 d_w13b3 d_w13b2 d_w13b1 d_w13b0 d_w14b15
+ d_w14b14 d_w14b13 d_w14b12 d_w14b11 d_w14b10 d_w14b9 d_w14b8 d_w14b7
+ d_w14b6 d_w14b5 d_w14b4 d_w14b3 d_w14b2 d_w14b1 d_w14b0 d_w15b15
+ d_w15b14 d_w15b13 d_w15b12 d_w15b11 d_w15b10 d_w15b9 d_w15b8 d_w15b7
+ d_w15b6 d_w15b5 d_w15b4 d_w15b3 d_w15b2 d_w15b1 d_w15b0 d_pwr
+ d_ren d_a3 d_a2 d_a1 d_a0 ]
+ null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["hakpuf_seq_cosim.vvp"] delay={tco}

* Out of the sequencer
* The macro's inputs see 0.2 ns edges through 500 ohm, as in the readout bench.
adrive [
+ d_pwr d_ren d_a0 d_a1 d_a2 d_a3 ]
+ [pwrs rens a0s a1s a2s a3s]
+ drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=0.2n t_fall=0.2n
RPWR pwrs pwr 500
RREN rens ren 500
RA0  a0s  a0  500
RA1  a1s  a1  500
RA2  a2s  a2  500
RA3  a3s  a3  500

* Result, read as levels
aflags [d_id_valid d_health_fail d_wake_timeout
+ d_ones0 d_ones1 d_ones2 d_ones3 d_ones4 d_ones5 d_ones6 d_ones7 d_ones8]
+ [id_valid health_fail wake_timeout
+ ones0 ones1 ones2 ones3 ones4 ones5 ones6 ones7 ones8] level
aword0 [d_w0b0 d_w0b1 d_w0b2 d_w0b3 d_w0b4 d_w0b5 d_w0b6 d_w0b7
+ d_w0b8 d_w0b9 d_w0b10 d_w0b11 d_w0b12 d_w0b13 d_w0b14 d_w0b15]
+ [w0b0 w0b1 w0b2 w0b3 w0b4 w0b5 w0b6 w0b7 w0b8 w0b9 w0b10 w0b11 w0b12 w0b13 w0b14 w0b15] level
aword1 [d_w1b0 d_w1b1 d_w1b2 d_w1b3 d_w1b4 d_w1b5 d_w1b6 d_w1b7
+ d_w1b8 d_w1b9 d_w1b10 d_w1b11 d_w1b12 d_w1b13 d_w1b14 d_w1b15]
+ [w1b0 w1b1 w1b2 w1b3 w1b4 w1b5 w1b6 w1b7 w1b8 w1b9 w1b10 w1b11 w1b12 w1b13 w1b14 w1b15] level
aword2 [d_w2b0 d_w2b1 d_w2b2 d_w2b3 d_w2b4 d_w2b5 d_w2b6 d_w2b7
+ d_w2b8 d_w2b9 d_w2b10 d_w2b11 d_w2b12 d_w2b13 d_w2b14 d_w2b15]
+ [w2b0 w2b1 w2b2 w2b3 w2b4 w2b5 w2b6 w2b7 w2b8 w2b9 w2b10 w2b11 w2b12 w2b13 w2b14 w2b15] level
aword3 [d_w3b0 d_w3b1 d_w3b2 d_w3b3 d_w3b4 d_w3b5 d_w3b6 d_w3b7
+ d_w3b8 d_w3b9 d_w3b10 d_w3b11 d_w3b12 d_w3b13 d_w3b14 d_w3b15]
+ [w3b0 w3b1 w3b2 w3b3 w3b4 w3b5 w3b6 w3b7 w3b8 w3b9 w3b10 w3b11 w3b12 w3b13 w3b14 w3b15] level
aword4 [d_w4b0 d_w4b1 d_w4b2 d_w4b3 d_w4b4 d_w4b5 d_w4b6 d_w4b7
+ d_w4b8 d_w4b9 d_w4b10 d_w4b11 d_w4b12 d_w4b13 d_w4b14 d_w4b15]
+ [w4b0 w4b1 w4b2 w4b3 w4b4 w4b5 w4b6 w4b7 w4b8 w4b9 w4b10 w4b11 w4b12 w4b13 w4b14 w4b15] level
aword5 [d_w5b0 d_w5b1 d_w5b2 d_w5b3 d_w5b4 d_w5b5 d_w5b6 d_w5b7
+ d_w5b8 d_w5b9 d_w5b10 d_w5b11 d_w5b12 d_w5b13 d_w5b14 d_w5b15]
+ [w5b0 w5b1 w5b2 w5b3 w5b4 w5b5 w5b6 w5b7 w5b8 w5b9 w5b10 w5b11 w5b12 w5b13 w5b14 w5b15] level
aword6 [d_w6b0 d_w6b1 d_w6b2 d_w6b3 d_w6b4 d_w6b5 d_w6b6 d_w6b7
+ d_w6b8 d_w6b9 d_w6b10 d_w6b11 d_w6b12 d_w6b13 d_w6b14 d_w6b15]
+ [w6b0 w6b1 w6b2 w6b3 w6b4 w6b5 w6b6 w6b7 w6b8 w6b9 w6b10 w6b11 w6b12 w6b13 w6b14 w6b15] level
aword7 [d_w7b0 d_w7b1 d_w7b2 d_w7b3 d_w7b4 d_w7b5 d_w7b6 d_w7b7
+ d_w7b8 d_w7b9 d_w7b10 d_w7b11 d_w7b12 d_w7b13 d_w7b14 d_w7b15]
+ [w7b0 w7b1 w7b2 w7b3 w7b4 w7b5 w7b6 w7b7 w7b8 w7b9 w7b10 w7b11 w7b12 w7b13 w7b14 w7b15] level
aword8 [d_w8b0 d_w8b1 d_w8b2 d_w8b3 d_w8b4 d_w8b5 d_w8b6 d_w8b7
+ d_w8b8 d_w8b9 d_w8b10 d_w8b11 d_w8b12 d_w8b13 d_w8b14 d_w8b15]
+ [w8b0 w8b1 w8b2 w8b3 w8b4 w8b5 w8b6 w8b7 w8b8 w8b9 w8b10 w8b11 w8b12 w8b13 w8b14 w8b15] level
aword9 [d_w9b0 d_w9b1 d_w9b2 d_w9b3 d_w9b4 d_w9b5 d_w9b6 d_w9b7
+ d_w9b8 d_w9b9 d_w9b10 d_w9b11 d_w9b12 d_w9b13 d_w9b14 d_w9b15]
+ [w9b0 w9b1 w9b2 w9b3 w9b4 w9b5 w9b6 w9b7 w9b8 w9b9 w9b10 w9b11 w9b12 w9b13 w9b14 w9b15] level
aword10 [d_w10b0 d_w10b1 d_w10b2 d_w10b3 d_w10b4 d_w10b5 d_w10b6 d_w10b7
+ d_w10b8 d_w10b9 d_w10b10 d_w10b11 d_w10b12 d_w10b13 d_w10b14 d_w10b15]
+ [w10b0 w10b1 w10b2 w10b3 w10b4 w10b5 w10b6 w10b7 w10b8 w10b9 w10b10 w10b11 w10b12 w10b13 w10b14 w10b15] level
aword11 [d_w11b0 d_w11b1 d_w11b2 d_w11b3 d_w11b4 d_w11b5 d_w11b6 d_w11b7
+ d_w11b8 d_w11b9 d_w11b10 d_w11b11 d_w11b12 d_w11b13 d_w11b14 d_w11b15]
+ [w11b0 w11b1 w11b2 w11b3 w11b4 w11b5 w11b6 w11b7 w11b8 w11b9 w11b10 w11b11 w11b12 w11b13 w11b14 w11b15] level
aword12 [d_w12b0 d_w12b1 d_w12b2 d_w12b3 d_w12b4 d_w12b5 d_w12b6 d_w12b7
+ d_w12b8 d_w12b9 d_w12b10 d_w12b11 d_w12b12 d_w12b13 d_w12b14 d_w12b15]
+ [w12b0 w12b1 w12b2 w12b3 w12b4 w12b5 w12b6 w12b7 w12b8 w12b9 w12b10 w12b11 w12b12 w12b13 w12b14 w12b15] level
aword13 [d_w13b0 d_w13b1 d_w13b2 d_w13b3 d_w13b4 d_w13b5 d_w13b6 d_w13b7
+ d_w13b8 d_w13b9 d_w13b10 d_w13b11 d_w13b12 d_w13b13 d_w13b14 d_w13b15]
+ [w13b0 w13b1 w13b2 w13b3 w13b4 w13b5 w13b6 w13b7 w13b8 w13b9 w13b10 w13b11 w13b12 w13b13 w13b14 w13b15] level
aword14 [d_w14b0 d_w14b1 d_w14b2 d_w14b3 d_w14b4 d_w14b5 d_w14b6 d_w14b7
+ d_w14b8 d_w14b9 d_w14b10 d_w14b11 d_w14b12 d_w14b13 d_w14b14 d_w14b15]
+ [w14b0 w14b1 w14b2 w14b3 w14b4 w14b5 w14b6 w14b7 w14b8 w14b9 w14b10 w14b11 w14b12 w14b13 w14b14 w14b15] level
aword15 [d_w15b0 d_w15b1 d_w15b2 d_w15b3 d_w15b4 d_w15b5 d_w15b6 d_w15b7
+ d_w15b8 d_w15b9 d_w15b10 d_w15b11 d_w15b12 d_w15b13 d_w15b14 d_w15b15]
+ [w15b0 w15b1 w15b2 w15b3 w15b4 w15b5 w15b6 w15b7 w15b8 w15b9 w15b10 w15b11 w15b12 w15b13 w15b14 w15b15] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=0.2n t_fall=0.2n

.option klu

.control
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xmacro.xcore.xr{$row}c{$column}_q) v(xmacro.xcore.xr{$row}c{$column}_qb)
    save v(w{$row}b{$column})
  end
end
save vdd clk pwr a0 wake vdd#branch
save id_valid health_fail wake_timeout ones0 ones1 ones2 ones3 ones4 ones5 ones6 ones7 ones8

* XSPICE devices would lower trtol from 7 to 1 for the whole circuit, which
* cuts the time step of the array. xtrtol keeps the value of the other benches.
set xtrtol = 7
tran 1n $&tend
let rail = v(vdd)[0]
let half = 0.5 * rail

* PWR and WAKE
meas tran ton when v(pwr)=$&half rise=1 > /dev/null
meas tran toff when v(pwr)=$&half fall=1 > /dev/null
meas tran twake when v(wake)=$&half rise=1 > /dev/null
let pwr_high_us = (toff - ton) * 1e6
let wake_us = (twake - ton) * 1e6
echo pwr_high_us = $&pwr_high_us
echo wake_us = $&wake_us

* A0 launch after its clock edge, at the pins
meas tran ta0 when v(a0)=$&half rise=1 > /dev/null
let tedge = floor((ta0 - 10n) / tclk) * tclk + 10n
meas tran tclock when v(clk)=$&half rise=1 from=$&tedge > /dev/null
let launch_ns = (ta0 - tclock) * 1e9
echo launch_ns = $&launch_ns

* Energy from PWR rising to 500 ns after PWR falls, CLK running throughout
let twindow = toff + 500n
if twindow lt tend
  meas tran charge integ vdd#branch from=$&ton to=$&twindow > /dev/null
  let energy_pj = -charge * rail * 1e12
  echo energy_pj = $&energy_pj
else
  echo window ends after the run
end

* Settled cells before turn-off
let tcells = toff - 1n
echo vdd $&rail > cells.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q find v(xmacro.xcore.xr{$row}c{$column}_q) at=$&tcells > /dev/null
    meas tran qb find v(xmacro.xcore.xr{$row}c{$column}_qb) at=$&tcells > /dev/null
    echo $row $column $&q $&qb >> cells.txt
  end
end

* Sequencer result at the end of the run
let tresult = tend - 1n
echo vdd $&rail > ids.txt
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(w{$word}b{$bit}) at=$&tresult > /dev/null
    echo $word $bit $&level >> ids.txt
  end
end
echo vdd $&rail > flags.txt
foreach name id_valid health_fail wake_timeout ones0 ones1 ones2 ones3 ones4 ones5 ones6 ones7 ones8
  meas tran level find v($name) at=$&tresult > /dev/null
  echo $name $&level >> flags.txt
end
.endc

.end

fromb vcmbuf: the sampling-bias buffer between fromb_ref and both cores, with their p2 kick

.param fclk_mhz=2
.param period={1u/fclk_mhz}
.param tstop={12*period}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
* clk starts high, so that the .op and the loop gain are taken in p1, where the buffer drives
* its decoupling capacitor alone; in p2 the branches load it more and its margin is higher
vclk clk0 0 pulse({vdd_dig} 0 {period/2} 1n 1n {period/2-1n} {period})
rclk clk0 clk 100
xclkwire clk 0 cparasitic c=1p

xref vdd 0 vcmo vcmi tapg taps fromb_ref
xbias vdd 0 vbp vbpc vbnc vbn fromb_bias
xclk vdd vdd_dig 0 clk p1 p1b p1d p1db p2 p2b p2d p2db fromb_clkgen
vprobe in vcmo dc 0 ac 1
xdut vdd 0 in vcms vbn fromb_vcmbuf

* both cores as the load, the input at 2.2 V through the source's 500 ohm and every OTA output
* held at two thirds of vdd, so that each summing node is a stand-in behind its integrating capacitor
vin in0 0 2.2
rinp in0 inp 500
rinn in0 inn 500
vout out 0 {vdd*2/3}
xcore1 vdd 0 inp inn out out sum1p sum1n out out vcms vcmi p1 p1b p1d p1db p2 p2b p2d p2db fromb_int1_core
xcore2 vdd 0 out out out out sum2p sum2n out out vcms vcmi p1 p1b p1d p1db p2 p2b p2d p2db fromb_int2_core

.nodeset v(p1)={vdd} v(p1d)={vdd} v(p2)=0 v(p2d)=0
.nodeset v(vcmo)={vdd*2/3} v(vcms)={vdd*2/3} v(vcmi)={vdd*5/33} v(xref.fo1)={vdd*2/3}
+ v(xref.fo2)={vdd*2/3} v(xref.fo3)={vdd*2/3} v(vbn)=0.73 v(vbp)={vdd-0.87}
.ic v(sum1p)=0.5 v(sum1n)=0.5 v(sum2p)=0.5 v(sum2n)=0.5

* the follower's feedback is its output itself, so its loop gain is T / (1 - T) of the
* closed-loop response T from in to out
.csparam tperiod={period}
.csparam tend={tstop}
.csparam vhalf={vdd/2}

.control
save v(vcms) v(vcmo) v(p2) v(p1) v(in) v(vbn)
op
let tail_ua = @n.xdut.xm1.nsg13_hv_nmos[ids] * 1e6
let reference_ua = @n.xbias.xm3.nsg13_hv_nmos[ids] * 1e6
let vbn_v = v(vbn)
print tail_ua reference_ua vbn_v
ac dec 50 10k 1g
let closed = v(vcms) / v(in)
let loop = closed / (1 - closed)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_mag=1 fall=1
meas ac loop_deg_at find loop_deg at=crossover_hz
let dc_gain_db = db(loop_mag[0])
let pm_deg = 180 + loop_deg_at
print crossover_hz dc_gain_db pm_deg

tran 1n $&tend
* p2 from clk's fall in each of the last four periods, read 5 ns before p2 falls through its middle,
* and the end of the p1 before it, where both OTAs' CMFB capacitors take vcms
let worst = 0
let peak = 0
let worst_p1 = 0
let index = 7
while index < 11
  let begin = index * tperiod
  meas tran t_p1 when v(p1)=$&vhalf fall=1 td=$&begin
  let instant_p1 = t_p1 - 5e-9
  meas tran p1_out find v(vcms) at=$&instant_p1
  meas tran p1_in find v(vcmo) at=$&instant_p1
  if abs(p1_out - p1_in) > worst_p1
    let worst_p1 = abs(p1_out - p1_in)
  end
  let start = (index + 0.5) * tperiod
  meas tran t_fall when v(p2)=$&vhalf fall=1 td=$&start
  let instant = t_fall - 5e-9
  meas tran held_out find v(vcms) at=$&instant
  meas tran held_in find v(vcmo) at=$&instant
  meas tran kick_high max v(vcms) from=$&start to=$&instant
  meas tran kick_low min v(vcms) from=$&start to=$&instant
  if abs(held_out - held_in) > worst
    let worst = abs(held_out - held_in)
  end
  if abs(kick_high - held_in) > peak
    let peak = abs(kick_high - held_in)
  end
  if abs(kick_low - held_in) > peak
    let peak = abs(kick_low - held_in)
  end
  let index = index + 1
end
let error_mv = worst * 1000
let kick_mv = peak * 1000
let p1_error_mv = worst_p1 * 1000
print error_mv kick_mv p1_error_mv
.endc
.end

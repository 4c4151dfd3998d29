fromb_ota block bench: gain, bandwidth, margins and cmfb operating point

* supplies and references
vdd vdd 0 {vdd}
vmeas_ota vdd vdd_ota 0
vmeas_bias vdd vdd_bias 0
vcmo vcmo_src 0 {2*vdd/3}
rcmo vcmo_src vcmo 100

* bias and the amplifier under test
xbias vdd_bias 0 vbp vbpc vbnc vbn fromb_bias
x1 vdd_ota 0 sump sumn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b fromb_ota

* clocks, 2 MHz, 10 ns non-overlap
vp1 p1_src 0 pulse({vdd} 0 244n 1n 1n 255n 500n)
vp1b p1b_src 0 pulse(0 {vdd} 244n 1n 1n 255n 500n)
vp2 p2_src 0 pulse(0 {vdd} 255n 1n 1n 233n 500n)
vp2b p2b_src 0 pulse({vdd} 0 255n 1n 1n 233n 500n)
rp1 p1_src p1 100
rp1b p1b_src p1b 100
rp2 p2_src p2 100
rp2b p2b_src p2b 100

* input plates at the output common mode, with a differential step for slew and settling
vinp inp_src 0 pwl(0 {2*vdd/3} 25.01u {2*vdd/3} 25.012u {2*vdd/3+0.3} 26.01u {2*vdd/3+0.3} 26.012u {2*vdd/3})
vinn inn_src 0 pwl(0 {2*vdd/3} 25.01u {2*vdd/3} 25.012u {2*vdd/3-0.3} 26.01u {2*vdd/3-0.3} 26.012u {2*vdd/3})
rinp inp_src inp 500
rinn inn_src inn 500

* input capacitors, 11 units a side
xcinp sump inp sump 0 sg13_hv_nmos w=49.5u l=4.5u ng=11
xcinn sumn inn sumn 0 sg13_hv_nmos w=49.5u l=4.5u ng=11

* feedback capacitors, 24 units a side, beta near 0.45 with the plate parasitics
xcfp sumn fbp sumn 0 sg13_hv_nmos w=108u l=4.5u ng=24
xcfn sump fbn sump 0 sg13_hv_nmos w=108u l=4.5u ng=24

* loop-gain injection between each output and its feedback capacitor
vinjp fbp outp dc 0 ac 0
vinjn fbn outn dc 0 ac 0

* 3 pF loads, 34 units a side
xclp 0 outp 0 0 sg13_hv_nmos w=153u l=4.5u ng=34
xcln 0 outn 0 0 sg13_hv_nmos w=153u l=4.5u ng=34
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
ifbp 0 fbp dc 0 ac 0
ifbn 0 fbn dc 0 ac 0

* dc ties, open above a few hertz
* The tie sources start at the nominal levels so that the transient begins settled. They are
* reset to the transient's end values before the operating point that the ac runs use.
vtiep fbp tiep {2*vdd/3-0.5}
ltiep tiep sumn 1e9
vtien fbn tien {2*vdd/3-0.5}
ltien tien sump 1e9
ecm cm 0 vol='(v(outp)+v(outn))/2'
vtiecm cm tiecm_a {2*vdd/3-0.75}
ltiecm tiecm_a tiecm_b 1e9
rtiecm tiecm_b x1.cmfb 1
vforce force 0 dc 0 ac 0
rforce force x1.cmfb 1e15

.control
set noaskquit
save v(vdd) v(outp) v(outn) v(sump) v(sumn) v(fbp) v(fbn) v(x1.cmfb) v(x1.foldp) v(x1.foldn) v(x1.srcp) v(x1.srcn) v(vbn) v(cm) i(vmeas_ota) i(vmeas_bias) i(vinjp) i(vinjn)
tran 0.5n 27.24u 0 2n

* transient end values, in the p1 phase that the operating point holds
let last = length(time) - 1
let tran_outp = v(outp)[last]
let tran_outn = v(outn)[last]
let tran_cmfb = v(x1.cmfb)[last]
let tran_foldp = v(x1.foldp)[last]
let tran_foldn = v(x1.foldn)[last]
let tran_srcp = v(x1.srcp)[last]
let tran_srcn = v(x1.srcn)[last]
let tie_p = v(fbp)[last] - v(sumn)[last]
let tie_n = v(fbn)[last] - v(sump)[last]
let tie_cm = v(cm)[last] - v(x1.cmfb)[last]
meas tran vocm_v avg v(cm) from=24.24u to=24.74u
meas tran supply find v(vdd) at=24u
meas tran iota_avg avg i(vmeas_ota) from=24.24u to=24.74u
meas tran ibias_avg avg i(vmeas_bias) from=24.24u to=24.74u
let iota_ua = iota_avg * 1e6
let ibias_ua = ibias_avg * 1e6
echo "vocm_v = $&vocm_v"
echo "iota_ua = $&iota_ua"
echo "ibias_ua = $&ibias_ua"

* slew and settling of a differential output step
let vod = v(outp) - v(outn)
let slope = abs(deriv(vod))
meas tran slope_peak max slope from=25.01u to=25.2u
let slew_v_us = slope_peak / 1e6
echo "slew_v_us = $&slew_v_us"
meas tran vod_start find vod at=25.0u
meas tran vod_end find vod at=25.24u
let band = 1e-4 * abs(vod_end - vod_start)
let err = abs(vod - vod_end)
meas tran t_settle when err=band fall=last from=25.01u to=25.24u
let settle_ns = (t_settle - 25.01u) * 1e9
echo "settle_ns = $&settle_ns"

* operating point with the loops tied at dc
alter vtiep dc = $&tie_p
alter vtien dc = $&tie_n
alter vtiecm dc = $&tie_cm
op
echo "node      tran          op"
foreach node outp outn cmfb foldp foldn srcp srcn
  let tran_$node = tran1.tran_$node
end
let op_outp = v(outp)
let op_outn = v(outn)
let op_cmfb = v(x1.cmfb)
let op_foldp = v(x1.foldp)
let op_foldn = v(x1.foldn)
let op_srcp = v(x1.srcp)
let op_srcn = v(x1.srcn)
foreach node outp outn cmfb foldp foldn srcp srcn
  let shown_tran = tran_$node
  let shown_op = op_$node
  echo "$node   $&shown_tran   $&shown_op"
end
let tie_error = 0
foreach node outp outn cmfb foldp foldn srcp srcn
  let difference = abs(op_$node - tran_$node)
  if difference gt tie_error
    let tie_error = difference
  end
end
let tie_error_mv = tie_error * 1e3
echo "tie_error_mv = $&tie_error_mv"
if tie_error_mv gt 10
  echo "error: tied operating point differs from the transient by $&tie_error_mv mV"
  quit 1
end

* headroom above saturation of the top sources and the folding sinks
let margin_m4 = abs(@n.x1.xm4.nsg13_hv_pmos[vds]) - abs(@n.x1.xm4.nsg13_hv_pmos[vdss])
let margin_m5 = abs(@n.x1.xm5.nsg13_hv_pmos[vds]) - abs(@n.x1.xm5.nsg13_hv_pmos[vdss])
let margin_m10 = abs(@n.x1.xm10.nsg13_hv_nmos[vds]) - abs(@n.x1.xm10.nsg13_hv_nmos[vdss])
let margin_m11 = abs(@n.x1.xm11.nsg13_hv_nmos[vds]) - abs(@n.x1.xm11.nsg13_hv_nmos[vdss])
let m4_vds = @n.x1.xm4.nsg13_hv_pmos[vds]
let m4_vdss = @n.x1.xm4.nsg13_hv_pmos[vdss]
let m10_vds = @n.x1.xm10.nsg13_hv_nmos[vds]
let m10_vdss = @n.x1.xm10.nsg13_hv_nmos[vdss]
echo "m4 vds $&m4_vds vdss $&m4_vdss m10 vds $&m10_vds vdss $&m10_vdss"
let source_margin_v = min(margin_m4, margin_m5)
let sink_margin_v = min(margin_m10, margin_m11)
echo "source_margin_v = $&source_margin_v"
echo "sink_margin_v = $&sink_margin_v"

* differential loop by voltage and current injection, because the output and the
* feedback capacitor have comparable impedances and voltage injection alone reads high
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
alter vinjn acphase = 180
ac dec 40 10 1g
let vin_diff = v(sump) - v(sumn)
let vout_diff = v(outp) - v(outn)
let vfb_diff = v(fbp) - v(fbn)
let dc_gain_db = db(vout_diff / vin_diff)[0]
echo "dc_gain_db = $&dc_gain_db"
let loop_voltage = -vout_diff / vfb_diff
let beta = (v(sumn) - v(sump)) / vfb_diff
let beta_low = mag(beta)[0]
echo "feedback factor: $&beta_low"

alter vinjp acmag = 0
alter vinjn acmag = 0
alter ifbp acmag = 1
alter ifbn acmag = 1
alter ifbn acphase = 180
ac dec 40 10 1g
let driver_current = i(vinjp) - i(vinjn)
let loop_current = driver_current / (2 - driver_current)
let loop_voltage = ac1.loop_voltage
let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let pm_deg = 180 + crossover_phase
let crossover_mhz = crossover_hz / 1e6
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"
let loaded_gain = loop_mag / mag(ac1.beta)
meas ac gbw_hz when loaded_gain=1 fall=1
let gbw_mhz = gbw_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"
alter ifbp acmag = 0
alter ifbn acmag = 0

* common-mode loop, forward path with the cmfb node forced
alter vinjp acmag = 0
alter vinjn acmag = 0
alter rtiecm = 1e15
alter rforce = 1
let force_level = op1.op_cmfb
alter vforce dc = $&force_level
alter vforce acmag = 1
ac dec 40 10 1g
let forward = (v(outp) + v(outn)) / 2 / v(x1.cmfb)

* common-mode loop, return path through the sense capacitors
alter rtiecm = 1
alter rforce = 1e15
alter vforce acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 10 1g
let return = v(x1.cmfb) / ((v(outp) + v(outn)) / 2)
let cm_loop = -ac3.forward * return
let cm_loop_mag = mag(cm_loop)
let cm_loop_phase = cph(cm_loop) * 180 / pi
let cm_dc_loop_db = db(cm_loop)[0]
echo "cm_dc_loop_db = $&cm_dc_loop_db"
meas ac cm_crossover_hz when cm_loop_mag=1 fall=1
meas ac cm_crossover_phase find cm_loop_phase at=cm_crossover_hz
let cm_pm_deg = 180 + cm_crossover_phase
let cm_crossover_mhz = cm_crossover_hz / 1e6
echo "cm_crossover_mhz = $&cm_crossover_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
alter iinjp acmag = 0
alter iinjn acmag = 0

* gain against output level, differential tie offset moved in steps
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
set tie_p0 = "$&tran1.tie_p"
set tie_n0 = "$&tran1.tie_n"
set gain_swing_db = "$&ac1.dc_gain_db"
foreach step -0.25 0.25
  let tie_p_step = $tie_p0 + $step
  let tie_n_step = $tie_n0 - $step
  alter vtiep dc = $&tie_p_step
  alter vtien dc = $&tie_n_step
  ac lin 1 10 10
  let step_gain_db = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
  echo "gain at vocm $step V: $&step_gain_db dB"
  if step_gain_db lt $gain_swing_db
    set gain_swing_db = "$&step_gain_db"
  end
end
echo "gain_swing_db = $gain_swing_db"

* gain against output level a side, 50 mV steps over +-0.5 V, for the model's output limits
foreach level -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
  let tie_p_step = $tie_p0 + $level
  let tie_n_step = $tie_n0 - $level
  alter vtiep dc = $&tie_p_step
  alter vtien dc = $&tie_n_step
  ac lin 1 10 10
  let level_gain_db = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
  echo "gain at $level V a side: $&level_gain_db dB"
  if $level eq -0.5
    echo "gain_minus_0v5_db = $&level_gain_db"
  end
  if $level eq 0.5
    echo "gain_plus_0v5_db = $&level_gain_db"
  end
end

* level a side at which the gain has fallen 6 dB below the best gain nearer the common
* mode, searched outward in each direction up to 1 V. The gain can rise again near the
* rails at slow as the halves' output conductances part, so the reference is the peak
* seen so far and not the peak of the whole sweep.
set swing_6db_v = 1
foreach direction 1 -1
  set previous_level = 0
  set previous_gain = "$&ac1.dc_gain_db"
  set peak_db = "$&ac1.dc_gain_db"
  set found = 0
  set step_index = 1
  while $step_index le 20
    let level = 0.05 * $step_index * $direction
    let tie_p_step = $tie_p0 + level
    let tie_n_step = $tie_n0 - level
    alter vtiep dc = $&tie_p_step
    alter vtien dc = $&tie_n_step
    set level_text = "$&level"
    ac lin 1 10 10
    let level_gain_db = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
    let floor_db = $peak_db - 6
    if level_gain_db lt floor_db
      let fraction = ($previous_gain - floor_db) / ($previous_gain - level_gain_db)
      let crossing = abs($previous_level + fraction * ($level_text - $previous_level))
      echo "gain 6 dB down at $&crossing V a side, direction $direction"
      if crossing lt $swing_6db_v
        set swing_6db_v = "$&crossing"
      end
      set found = 1
      break
    end
    if level_gain_db gt $peak_db
      set peak_db = "$&level_gain_db"
    end
    set previous_level = "$level_text"
    set previous_gain = "$&level_gain_db"
    let next_index = $step_index + 1
    set step_index = "$&next_index"
  end
  if $found eq 0
    echo "error: gain not 6 dB down within 1 V a side, direction $direction"
    quit 1
  end
end
echo "swing_6db_v = $swing_6db_v"

* gain near the rail at the 3.0 V corners
set supply = "$&tran1.supply"
set vocm0 = "$&tran1.vocm_v"
if $supply lt 3.1
  set step_index = 0
  foreach name gain_outp_1v6_db gain_outp_1v7_db gain_outp_1v8_db gain_outp_1v9_db gain_outp_2v0_db gain_outp_2v1_db gain_outp_2v2_db gain_outp_2v3_db gain_outp_2v4_db
    let shift = 1.6 + 0.1 * $step_index - $vocm0
    let next_index = $step_index + 1
    set step_index = "$&next_index"
    let tie_p_step = $tie_p0 + shift
    let tie_n_step = $tie_n0 - shift
    alter vtiep dc = $&tie_p_step
    alter vtien dc = $&tie_n_step
    op
    let outp_level = v(outp)
    set outp_text = "$&outp_level"
    ac lin 1 10 10
    let level_gain_db = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
    echo "outp at $outp_text V"
    echo "$name = $&level_gain_db"
  end
end

.endc
.end

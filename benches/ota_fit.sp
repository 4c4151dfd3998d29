fromb_ota fit for the model: gain, loaded bandwidth, feedback factor and gain against output level

* supplies and references
vdd vdd 0 {vdd}
vcmo vcmo_src 0 {2*vdd/3}
rcmo vcmo_src vcmo 100

* bias and the amplifier under test
xbias vdd 0 vbp vbpc vbnc vbn fromb_bias
x1 vdd 0 sump sumn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b fromb_ota

* clocks, 2 MHz, 10 ns non-overlap
vp1 p1_src 0 pulse({vdd} 0 244n 1n 1n 255n 500n)
vp1b p1b_src 0 pulse(0 {vdd} 244n 1n 1n 255n 500n)
vp2 p2_src 0 pulse(0 {vdd} 255n 1n 1n 233n 500n)
vp2b p2b_src 0 pulse({vdd} 0 255n 1n 1n 233n 500n)
rp1 p1_src p1 100
rp1b p1b_src p1b 100
rp2 p2_src p2 100
rp2b p2b_src p2b 100

* input plates at the output common mode
vinp inp_src 0 {2*vdd/3}
vinn inn_src 0 {2*vdd/3}
rinp inp_src inp 500
rinn inn_src inn 500

* input capacitors, 11 units a side
xcinp sump inp sump 0 sg13_hv_nmos w=49.5u l=4.5u ng=11
xcinn sumn inn sumn 0 sg13_hv_nmos w=49.5u l=4.5u ng=11

* feedback capacitors, 24 units a side
xcfp sumn fbp sumn 0 sg13_hv_nmos w=108u l=4.5u ng=24
xcfn sump fbn sump 0 sg13_hv_nmos w=108u l=4.5u ng=24

* loop-gain injection between each output and its feedback capacitor
vinjp fbp outp dc 0 ac 0
vinjn fbn outn dc 0 ac 0

* 3 pF loads, 34 units a side
xclp 0 outp 0 0 sg13_hv_nmos w=153u l=4.5u ng=34
xcln 0 outn 0 0 sg13_hv_nmos w=153u l=4.5u ng=34
ifbp 0 fbp dc 0 ac 0
ifbn 0 fbn dc 0 ac 0

* charge steps into the summing nodes for the common-mode staircase, off until the last transient
istepp sump 0 pulse(0 0 2.26u 1n 1n 100n 2u)
istepn 0 sumn pulse(0 0 2.26u 1n 1n 100n 2u)

* dc ties, open above a few hertz, reset to the transient's end values before the ac runs
vtiep fbp tiep {2*vdd/3-0.5}
ltiep tiep sumn 1e9
vtien fbn tien {2*vdd/3-0.5}
ltien tien sump 1e9
ecm cm 0 vol='(v(outp)+v(outn))/2'
vtiecm cm tiecm_a {2*vdd/3-0.75}
ltiecm tiecm_a tiecm_b 1e9
rtiecm tiecm_b x1.cmfb 1

.control
set noaskquit
save v(outp) v(outn) v(sump) v(sumn) v(fbp) v(fbn) v(x1.cmfb) v(cm) i(vinjp) i(vinjn)
tran 0.5n 12.24u 0 2n

* transient end values, in the p1 phase that the operating point holds
let last = length(time) - 1
let tie_p = v(fbp)[last] - v(sumn)[last]
let tie_n = v(fbn)[last] - v(sump)[last]
let tie_cm = v(cm)[last] - v(x1.cmfb)[last]
meas tran vocm_v avg v(cm) from=11.24u to=11.74u
echo "vocm_v = $&vocm_v"

alter vtiep dc = $&tie_p
alter vtien dc = $&tie_n
alter vtiecm dc = $&tie_cm

* gain and feedback factor by voltage injection
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
alter vinjn acphase = 180
ac dec 20 10 1g
let vin_diff = v(sump) - v(sumn)
let vout_diff = v(outp) - v(outn)
let vfb_diff = v(fbp) - v(fbn)
let dc_gain_db = db(vout_diff / vin_diff)[0]
echo "dc_gain_db = $&dc_gain_db"
let loop_voltage = -vout_diff / vfb_diff
let beta = (v(sumn) - v(sump)) / vfb_diff
let beta_mag = mag(beta)
meas ac beta_1mhz find beta_mag at=1e6
echo "beta_1mhz = $&beta_1mhz"

* loop by current injection, combined with the voltage loop for the loaded bandwidth
alter vinjp acmag = 0
alter vinjn acmag = 0
alter ifbp acmag = 1
alter ifbn acmag = 1
alter ifbn acphase = 180
ac dec 20 10 1g
let driver_current = i(vinjp) - i(vinjn)
let loop_current = driver_current / (2 - driver_current)
let loop_voltage = ac1.loop_voltage
let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
let loaded_gain = mag(loop) / mag(ac1.beta)
meas ac gbw_hz when loaded_gain=1 fall=1
let gbw_mhz = gbw_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"
alter ifbp acmag = 0
alter ifbn acmag = 0

* gain against output level a side, outp and outn moved apart in 25 mV steps with the
* summing nodes kept where they are, until the gain is 12 dB down or 1 V away
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
set tie_p0 = "$&tran1.tie_p"
set tie_n0 = "$&tran1.tie_n"
let floor_value = ac1.dc_gain_db - 12
set floor_db = "$&floor_value"
set step_index = 1
while $step_index le 40
  let level = 0.025 * $step_index
  set level_text = "$&level"
  let tie_p_step = $tie_p0 + level
  let tie_n_step = $tie_n0 - level
  alter vtiep dc = $&tie_p_step
  alter vtien dc = $&tie_n_step
  ac lin 1 10 10
  let level_gain_db = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
  echo "differential $level_text gain $&level_gain_db"
  if level_gain_db lt $floor_db
    break
  end
  let next_index = $step_index + 1
  set step_index = "$&next_index"
end

* output common mode against differential level with the switched-capacitor CMFB acting: from the
* settled state, 0.1 pC into each summing node every 2 us from 2.26 us moves the output about 50 mV a side, and
* each level is read in the p1 phase before the next step
alter vtiep dc = $&tran1.tie_p
alter vtien dc = $&tran1.tie_n
alter vtiecm dc = $&tran1.tie_cm
alter @istepp[pulse] = [ 0 1u 2.26u 1n 1n 100n 2u ]
alter @istepn[pulse] = [ 0 1u 2.26u 1n 1n 100n 2u ]
tran 0.5n 22.24u 0 2n
let vod = v(outp) - v(outn)
set stair_index = 0
while $stair_index le 10
  let window_start = 2.1u + 2u * $stair_index
  let window_end = window_start + 0.14u
  meas tran stair_vod avg vod from=$&window_start to=$&window_end
  meas tran stair_cm avg v(cm) from=$&window_start to=$&window_end
  echo "staircase $&stair_vod common $&stair_cm"
  let next_index = $stair_index + 1
  set stair_index = "$&next_index"
end

.endc
.end

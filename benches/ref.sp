fromb_ref testbench: ratios, filter poles, supply ripple, power-up and the filter's loads

.param tload = 120u

* supply with power-up ramp
* the control section takes the ramp end (1 us) and tload as literal times
vsup vdd 0 dc {vdd} ac 0 pwl(0 0 1u {vdd})
xdut vdd 0 vcmo vcmi tapg taps fromb_ref

* both cutoff banks parked on the taps, as in the filter at code 00
vout bankout 0 {vdd*22/33}
vsum banksum 0 {vdd*5/33}
xbank1 vdd 0 bankout bankout banksum banksum tapg taps 0 vdd 0 vdd vdd 0 vdd 0 fromb_bank1
xbank2 vdd 0 bankout bankout banksum banksum tapg taps 0 vdd 0 vdd vdd 0 vdd 0 fromb_bank2

* test currents for the filter impedances
iprobe_o 0 vcmo dc 0 ac 0
iprobe_i 0 vcmi dc 0 ac 0

* vcmo's load in the filter: the common-mode buffer's input, with its bias
xbias vdd 0 vbp vbpc vbnc vbn fromb_bias
xbuf vdd 0 vcmo vcms vbn fromb_vcmbuf

* switched load on vcmi: 5 pF of sampling-capacitor plates, gates on vcms, swapped at
* 2 MHz against the summing nodes' level vcmi - C1/(C1+C2) (2.2 V - vcmo), with the
* ratio near one half (0.35 V at 3.0 V, 0.65 V at 3.6 V)
vfar_i fari 0 {vdd*5/33 - 0.5*(2.2 - vdd*22/33)}
vpha pha_s 0 pulse(0 {vdd} {tload} 1n 1n 240n 500n)
vphab phab_s 0 pulse({vdd} 0 {tload} 1n 1n 240n 500n)
vphb phb_s 0 pulse({vdd} 0 {tload - 10n} 1n 1n 260n 500n)
vphbb phbb_s 0 pulse(0 {vdd} {tload - 10n} 1n 1n 260n 500n)
rpha pha_s pha 100
rphab phab_s phab 100
rphb phb_s phb 100
rphbb phbb_s phbb 100

xsai vcmi pha loadi 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsaip vcmi phab loadi vdd sg13_hv_pmos w=4u l=0.4u ng=1
xsbi fari phb loadi 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsbip fari phbb loadi vdd sg13_hv_pmos w=4u l=0.4u ng=1
xcload_i loadi vcms loadi 0 sg13_hv_nmos w=110u l=10u ng=11

.control
save vdd vcmo vcmi vsup#branch

* dc levels
op
let vo_op = v(vcmo)
let vi_op = v(vcmi)
let vdd_op = v(vdd)
let ladder = -vsup#branch
echo "vcmo_v = $&vo_op"
echo "vcmi_v = $&vi_op"
let ratio = vo_op / vdd_op
echo "vcmo_ratio = $&ratio"
let ratio = vi_op / vdd_op
echo "vcmi_ratio = $&ratio"
let ladder_ua = ladder * 1e6
echo "ladder_ua = $&ladder_ua"
set vo_dc = $&vo_op
set vi_dc = $&vi_op

* ripple on vdd against a plain divider
alter @vsup[acmag] = 1
ac dec 40 100 10meg
let mag_o = -1
let mag_i = -1
meas ac mag_o find vm(vcmo) at=30k
meas ac mag_i find vm(vcmi) at=30k
if (mag_o < 0) | (mag_i < 0)
  echo "error: ripple measure failed"
  quit 1
end
let atten = 20 * log10((22/33) / mag_o)
echo "vcmo_atten_30k_db = $&atten"
let atten = 20 * log10((5/33) / mag_i)
echo "vcmi_atten_30k_db = $&atten"

* filter poles from the node impedances
alter @vsup[acmag] = 0
alter @iprobe_o[acmag] = 1
ac dec 40 100 10meg
let zlow = -1
let pole = -1
meas ac zlow find vm(vcmo) at=100
let z3db = zlow / sqrt(2)
meas ac pole when vm(vcmo)=z3db fall=1
if (zlow < 0) | (pole < 0)
  echo "error: vcmo pole measure failed"
  quit 1
end
let pole_o = pole / 1e3
echo "vcmo_pole_khz = $&pole_o"
set pole_o = $&pole_o
alter @iprobe_o[acmag] = 0
alter @iprobe_i[acmag] = 1
ac dec 40 100 10meg
let zlow = -1
let pole = -1
meas ac zlow find vm(vcmi) at=100
let z3db = zlow / sqrt(2)
meas ac pole when vm(vcmi)=z3db fall=1
if (zlow < 0) | (pole < 0)
  echo "error: vcmi pole measure failed"
  quit 1
end
let pole_i = pole / 1e3
echo "vcmi_pole_khz = $&pole_i"
let pole_ratio = pole_i / $pole_o
echo "pole_ratio = $&pole_ratio"

* power-up, then the switched load from tload on
tran 2n 200u 0 10n
let err_o = abs(v(vcmo) - $vo_dc)
let err_i = abs(v(vcmi) - $vi_dc)
let err_o_end = 1
let err_i_end = 1
meas tran err_o_end max err_o from=110u to=119u
meas tran err_i_end max err_i from=110u to=119u
if err_o_end > 1e-3
  echo "error: vcmo not settled to 1 mV before the load starts"
  quit 1
end
if err_i_end > 1e-3
  echo "error: vcmi not settled to 1 mV before the load starts"
  quit 1
end

* last exit from a 1 mV band, less the ramp end
let t_o = -1
let t_i = -1
meas tran t_o when err_o=1m fall=last from=0 to=119u
meas tran t_i when err_i=1m fall=last from=0 to=119u
if (t_o < 0) | (t_i < 0)
  echo "error: settling measure failed"
  quit 1
end
let settle_o = (t_o - 1e-6) * 1e6
let settle_i = (t_i - 1e-6) * 1e6
echo "settle_vcmo_us = $&settle_o"
echo "settle_vcmi_us = $&settle_i"
let settle = settle_o
if settle_i > settle_o
  let settle = settle_i
end
echo "settle_us = $&settle"

* ripple and shift under the switched load, after some 8 time constants
let avg_o = -1
let avg_i = -1
let pp_o = -1
let pp_i = -1
meas tran avg_o avg v(vcmo) from=180u to=200u
meas tran avg_i avg v(vcmi) from=180u to=200u
meas tran pp_o pp v(vcmo) from=180u to=200u
meas tran pp_i pp v(vcmi) from=180u to=200u
if (avg_o < 0) | (avg_i < 0) | (pp_o < 0) | (pp_i < 0)
  echo "error: load measure failed"
  quit 1
end
let shift = (avg_o - $vo_dc) * 1e3
echo "vcmo_load_shift_mv = $&shift"
let shift = (avg_i - $vi_dc) * 1e3
echo "vcmi_load_shift_mv = $&shift"
let ripple = pp_o * 1e3
echo "vcmo_load_ripple_mv = $&ripple"
let ripple = pp_i * 1e3
echo "vcmi_load_ripple_mv = $&ripple"
.endc

.end

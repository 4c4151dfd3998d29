fromb_bias start-up with both amplifiers and the common-mode buffer as its load

.param ramp_us=1
.param tstop={ramp_us*1u + 40u}

* supply ramp, references following it
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vmeas_bias vdd vdd_bias 0
vcmo vcmo 0 pwl(0 0 {ramp_us*1u} {2*vdd/3})
vcmi vcmi 0 0.5

* bias under test
xbias vdd_bias 0 vbp vbpc vbnc vbn fromb_bias

* the common-mode buffer, whose tail is the third load on vbn, drives the
* amplifiers' common-mode reference as in the filter
xbuf vdd 0 vcmo vcms vbn fromb_vcmbuf

* two amplifiers, clocks held in phase 1
x1 vdd 0 vcmi vcmi out1p out1n vbp vbpc vbnc vbn vcms vdd 0 0 vdd fromb_ota
x2 vdd 0 vcmi vcmi out2p out2n vbp vbpc vbnc vbn vcms vdd 0 0 vdd fromb_ota

* output loads, 12 unit gates a side
xc1p 0 out1p 0 0 sg13_hv_nmos w=54u l=4.5u ng=12
xc1n 0 out1n 0 0 sg13_hv_nmos w=54u l=4.5u ng=12
xc2p 0 out2p 0 0 sg13_hv_nmos w=54u l=4.5u ng=12
xc2n 0 out2n 0 0 sg13_hv_nmos w=54u l=4.5u ng=12

vramp ramp_end 0 {ramp_us*1u}
vstop stop 0 {tstop}
* the bias's start is regenerative once the pull-up conducts, near 1.1 V; the
* step stays under a hundredth of the ramp so that the supply ramp is followed
* in at least 100 steps (a 100 ns step across the 1 us ramp stops with
* "timestep too small" at vbn)
.tran 10n {tstop} 0 {min(100n, ramp_us*10n)}

.control
set noaskquit
save v(vbn) i(vmeas_bias) v(ramp_end) v(stop)
run

* ibias is the whole bias block's supply current, which is its reference branches in fixed ratio
let ibias = i(vmeas_bias)
let ramp_end = v(ramp_end)[0]
let stop = v(stop)[0]
let window_start = stop - 10u
let final_start = stop - 5u
meas tran final avg ibias from=$&final_start to=$&stop
meas tran final_pp pp ibias from=$&window_start to=$&stop
meas tran vbn_final avg v(vbn) from=$&final_start to=$&stop
let flat = final_pp / final
if flat gt 2e-3
  echo "error: bias current still moving at the end of the run ($&flat of its value over 10 us)"
  quit 1
end

* last exit from the 2% band, from the sampled waveform
let outside = abs(ibias - final) gt 0.02 * final
let last_exit = vecmax(outside * time)
let settle_us = (last_exit - ramp_end) * 1e6
if settle_us lt 0
  let settle_us = 0
end
let ibias_ua = final * 1e6
echo "settle_us = $&settle_us"
echo "ibias_ua = $&ibias_ua"
echo "vbn_final_v = $&vbn_final"
.endc
.end

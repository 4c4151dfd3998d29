* fromb_biquad: two-integrator loop, every capacitor an sg13_hv_nmos gate

.subckt fromb_biquad vdd vdd_dig vss clk inp inn outp outn
+ bank_join0 bank_join1 bank_park0 bank_park1

* references, bias and clocks
xref vdd vss vcmo vcmi tapg taps fromb_ref
xbias vdd vss vbp vbpc vbnc vbn fromb_bias
xclk vdd vdd_dig vss clk p1 p1b p1d p1db p2 p2b p2d p2db fromb_clkgen

* sampling bias: vcmo buffered for the gates that switch against it, so their common-mode
* charge does not pump the low-pass; the CMFB keeps the filtered vcmo as its reference
xbuf vdd vss vcmo vcms vbn fromb_vcmbuf

* integrator 1: input and output feedback
xcore1 vdd vss inp inn outp outn sum1p sum1n v1p v1n vcms vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db fromb_int1_core
xota1 vdd vss sum1n sum1p v1p v1n vbp vbpc vbnc vbn vcms p1 p1b p2 p2b fromb_ota

* integrator 2: coupling and damping
xcore2 vdd vss v1p v1n outp outn sum2p sum2n outp outn vcms vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db fromb_int2_core
xota2 vdd vss sum2n sum2p outp outn vbp vbpc vbnc vbn vcms p1 p1b p2 p2b fromb_ota

* cutoff banks, parked on the ladder's unfiltered taps
xbank1 vdd vss v1p v1n sum1p sum1n tapg taps join0 join0b join1 join1b
+ park0 park0b park1 park1b fromb_bank1
xbank2 vdd vss outp outn sum2p sum2n tapg taps join0 join0b join1 join1b
+ park0 park0b park1 park1b fromb_bank2

* control lines to vdd
xshiftj0 vdd vdd_dig vss bank_join0 join0 join0b fromb_lvlshift
xshiftj1 vdd vdd_dig vss bank_join1 join1 join1b fromb_lvlshift
xshiftp0 vdd vdd_dig vss bank_park0 park0 park0b fromb_lvlshift
xshiftp1 vdd vdd_dig vss bank_park1 park1 park1b fromb_lvlshift

.ends fromb_biquad

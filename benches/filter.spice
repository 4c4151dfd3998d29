* the filter as every transient bench drives and loads it

* pad, ESD and route on clk (1 pF) and on inp and inn (0.5 pF) keep each pin from a
* picosecond time constant behind its source resistance: with 100 fF on the inputs a thd
* run at fast stopped with "timestep too small" at inp as the sampling gates met the pin

.include spice/fromb_biquad.spice
.include benches/dsload.spice

vdig vdd_dig 0 {vdd_dig}
vclk clk0 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)
rclk clk0 clk 100
xclkwire clk 0 cparasitic c=1p
rinp inp0 inp 500
rinn inn0 inn 500
xinwirep inp 0 cparasitic c=0.5p
xinwiren inn 0 cparasitic c=0.5p

* code 00: every bank parked
xdut vdd vdd_dig 0 clk inp inn outp outn 0 0 vdd_dig vdd_dig fromb_biquad
xload vdd 0 outp outn xdut.p1 xdut.p1b xdut.p2 xdut.p2b dsload

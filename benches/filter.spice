* the filter as every transient bench drives and loads it

* pin wiring on clk (1 pF, the clock pad and its route) and on inp and inn keeps each pin
* from a picosecond time constant behind its source resistance, which stopped transients
* with "timestep too small"

.include spice/fromb_biquad.spice
.include benches/dsload.spice

vdig vdd_dig 0 {vdd_dig}
vclk clk0 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)
rclk clk0 clk 100
xclkwire clk 0 cparasitic c=1p
rinp inp0 inp 500
rinn inn0 inn 500
xinwirep inp 0 cparasitic c=100f
xinwiren inn 0 cparasitic c=100f

* code 00: every bank parked
xdut vdd vdd_dig 0 clk inp inn outp outn 0 0 vdd_dig vdd_dig fromb_biquad
xload vdd 0 outp outn xdut.p1 xdut.p1b xdut.p2 xdut.p2b dsload

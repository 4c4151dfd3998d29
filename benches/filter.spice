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

xdut vdd vdd_dig 0 clk inp inn outp outn fromb_biquad
xload vdd 0 outp outn xdut.p1 xdut.p1b xdut.p2 xdut.p2b dsload

* the clock generator's phase latch and the references need a start at fast, and the summing
* and CMFB nodes float at dc, so they and the OTA outputs start near their working levels
.nodeset v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p2)={vdd} v(xdut.p2d)={vdd}
.nodeset v(xdut.vcmo)={vdd*2/3} v(xdut.vcmi)={vdd*5/33} v(xdut.xref.fo1)={vdd*2/3}
+ v(xdut.xref.fo2)={vdd*2/3} v(xdut.xref.fo3)={vdd*2/3} v(xdut.vbn)=0.73 v(xdut.vbp)={vdd-0.87}
.ic v(xdut.sum1p)=0.5 v(xdut.sum1n)=0.5 v(xdut.sum2p)=0.5 v(xdut.sum2n)=0.5
.ic v(xdut.xota1.cmfb)=0.72 v(xdut.xota2.cmfb)=0.72
.ic v(xdut.v1p)={vdd*2/3} v(xdut.v1n)={vdd*2/3} v(outp)={vdd*2/3} v(outn)={vdd*2/3}

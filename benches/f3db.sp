fromb f3db: 100 mV differential step, output sampled at the end of p1

.include spice/fromb_biquad.spice
.include benches/dsload.spice
.param tstep=15u

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vclk clk0 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)
rclk clk0 clk 100
vinp inp0 0 pwl(0 2.2 {tstep} 2.2 {tstep+1n} 2.25)
vinn inn0 0 pwl(0 2.2 {tstep} 2.2 {tstep+1n} 2.15)
rinp inp0 inp 500
rinn inn0 inn 500

xdut vdd vdd_dig 0 clk inp inn outp outn fromb_biquad
xload vdd 0 outp outn dsload

* the clock generator's phase latch needs a start, and the summing and CMFB nodes float at dc
.nodeset v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p2)={vdd} v(xdut.p2d)={vdd}
.ic v(xdut.sum1p)=0.5 v(xdut.sum1n)=0.5 v(xdut.sum2p)=0.5 v(xdut.sum2n)=0.5
.ic v(xdut.xota1.cmfb)=0.77 v(xdut.xota2.cmfb)=0.77

.control
set filetype=binary
save v(outp) v(outn)
tran 10n 47u
write f3db.raw v(outp) v(outn)
.endc
.end

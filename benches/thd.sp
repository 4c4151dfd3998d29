fromb thd: 25 kHz tone at amp volts peak-to-peak differential, output sampled at the end of p1

.include spice/fromb_biquad.spice
.include benches/dsload.spice
.param amp=1.0

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vclk clk0 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)
rclk clk0 clk 100
vinp inp0 0 sin(2.2 {amp/4} 25k)
vinn inn0 0 sin(2.2 {-amp/4} 25k)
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
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
tran 10n 120.5u
write thd.raw v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
meas tran v1p_max max v(xdut.v1p) from=40u to=120u
meas tran v1p_min min v(xdut.v1p) from=40u to=120u
meas tran outp_max max v(outp) from=40u to=120u
meas tran outp_min min v(outp) from=40u to=120u
.endc
.end

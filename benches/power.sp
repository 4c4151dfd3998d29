fromb power: supply current while filtering a 25 kHz, 1 Vpp tone

.include spice/fromb_biquad.spice
.include benches/dsload.spice

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vclk clk0 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)
rclk clk0 clk 100
vinp inp0 0 sin(2.2 0.25 25k)
vinn inn0 0 sin(2.2 -0.25 25k)
rinp inp0 inp 500
rinn inn0 inn 500

xdut vdd vdd_dig 0 clk inp inn outp outn fromb_biquad
xload vdd 0 outp outn dsload

* the clock generator's phase latch needs a start, and the summing and CMFB nodes float at dc
.nodeset v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p2)={vdd} v(xdut.p2d)={vdd}
.ic v(xdut.sum1p)=0.5 v(xdut.sum1n)=0.5 v(xdut.sum2p)=0.5 v(xdut.sum2n)=0.5
.ic v(xdut.xota1.cmfb)=0.77 v(xdut.xota2.cmfb)=0.77

.control
save i(vdd) i(vdig)
tran 10n 30u
meas tran idd avg i(vdd) from=10u to=30u
meas tran idig avg i(vdig) from=10u to=30u
let power_mw = -idd * @vdd[dc] * 1000
let digital_uw = -idig * @vdig[dc] * 1e6
echo "power_mw = $&power_mw"
echo "digital_uw = $&digital_uw"
.endc
.end

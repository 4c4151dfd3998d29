fromb psr: 50 mV peak, 30 kHz on vdd, zero input, output read from the held sample before p1 falls

vdd vdd 0 sin({vdd} 0.05 30k)
vinp inp0 0 2.2
vinn inn0 0 2.2

* some mismatch samples at typ stopped at a clk edge with "timestep too small" at node clk,
* and run through with abstol 1e-11

.include benches/filter.spice
.include benches/start.spice

.control
* CMFB nodes start at vbn
op
let start_vbn = v(xdut.vbn)
alterparam cmfb_start = $&start_vbn
reset
option abstol=1e-11
set filetype=binary
save v(outp) v(outn) v(xdut.p1) v(xdut.vcmo) v(xdut.vcms) v(vdd)
tran 10n 49u
write psr.raw v(outp) v(outn) v(xdut.p1) v(xdut.vcmo) v(xdut.vcms) v(vdd)
.endc
.end

fromb psr: 50 mV peak, 30 kHz on vdd, zero input, output sampled as p1 falls

vdd vdd 0 sin({vdd} 0.05 30k)
vinp inp0 0 2.2
vinn inn0 0 2.2

* mismatch samples at fast stop at a falling clk edge with "timestep too small" at node clk
* under reltol 1e-3, and all three run through under 3e-4, so the 3.6 V runs use it
.csparam supply={vdd}

.include benches/filter.spice
.include benches/start.spice

.control
if supply > 3.5
  option reltol=3e-4
end
set filetype=binary
save v(outp) v(outn) v(xdut.p1)
tran 10n 64.5u
write psr.raw v(outp) v(outn) v(xdut.p1)
.endc
.end

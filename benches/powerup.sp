fromb powerup: the whole filter from a 1 us ramp of vdd, with no .ic or .nodeset

* the input driver's common mode follows the rail; the clock runs through the ramp
vdd vdd 0 pwl(0 0 1u {vdd})
vinp inp0 0 pwl(0 0 1u 2.2)
vinn inn0 0 pwl(0 0 1u 2.2)

.include benches/filter.spice

.control
set filetype=binary
save v(outp) v(outn) v(xdut.p1) v(xdut.vcmo) v(xdut.xota1.cmfb) v(xdut.xota2.cmfb)
tran 10n 81.5u uic
write powerup.raw v(outp) v(outn) v(xdut.p1) v(xdut.vcmo)
meas tran cmfb1_at_2us find v(xdut.xota1.cmfb) at=2u
meas tran cmfb2_at_2us find v(xdut.xota2.cmfb) at=2u
.endc
.end

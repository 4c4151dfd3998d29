fromb offset: zero input, output read from the held sample before p1 falls

vdd vdd 0 {vdd}
vinp inp0 0 2.2
vinn inn0 0 2.2

.include benches/filter.spice
.include benches/start.spice

.control
set filetype=binary
* CMFB nodes start at vbn
op
let start_vbn = v(xdut.vbn)
alterparam cmfb_start = $&start_vbn
reset
save v(outp) v(outn) v(xdut.p1)
tran 10n 12.1u
write offset.raw v(outp) v(outn) v(xdut.p1)
.endc
.end

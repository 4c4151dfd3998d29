fromb offset: zero input, output sampled at the end of p1

vdd vdd 0 {vdd}
vinp inp0 0 2.2
vinn inn0 0 2.2

.include benches/filter.spice

.control
set filetype=binary
save v(outp) v(outn)
tran 10n 20.5u
write offset.raw v(outp) v(outn)
.endc
.end

fromb thd: 25 kHz tone at amp volts peak-to-peak differential, output read from the held sample before p1 falls

.param amp=1.0

vdd vdd 0 {vdd}
vinp inp0 0 sin(2.2 {amp/4} 25k)
vinn inn0 0 sin(2.2 {-amp/4} 25k)

.include benches/filter.spice
.include benches/start.spice

.control
set filetype=binary
* CMFB nodes start at vbn
op
let start_vbn = v(xdut.vbn)
alterparam cmfb_start = $&start_vbn
reset
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.p1) v(xdut.vcmo) v(xdut.vcms) v(vdd)
tran 10n 66u
write thd.raw v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.p1) v(xdut.vcmo) v(xdut.vcms) v(vdd)
meas tran v1p_max max v(xdut.v1p) from=25u to=65u
meas tran v1p_min min v(xdut.v1p) from=25u to=65u
meas tran outp_max max v(outp) from=25u to=65u
meas tran outp_min min v(outp) from=25u to=65u
.endc
.end

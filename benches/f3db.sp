fromb f3db: 100 mV differential step, output read from the held sample before p1 falls

.param tstep=6u

vdd vdd 0 {vdd}
vinp inp0 0 pwl(0 2.2 {tstep} 2.2 {tstep+1n} 2.25)
vinn inn0 0 pwl(0 2.2 {tstep} 2.2 {tstep+1n} 2.15)

* at fast the run stopped with "timestep too small" at inp near 30 us, and runs
* through with abstol 1e-11, as psr does

.include benches/filter.spice
.include benches/start.spice

.control
set filetype=binary
* CMFB nodes start at vbn
op
let start_vbn = v(xdut.vbn)
alterparam cmfb_start = $&start_vbn
reset
option abstol=1e-11
save v(outp) v(outn) v(xdut.p1)
tran 10n 33u
write f3db.raw v(outp) v(outn) v(xdut.p1)
.endc
.end

* rc network, source of the raw file reader's test cases
* made with: ngspice -b rc_raw.cir (ngspice-45), which writes rc_ascii.ngraw and rc_binary.ngraw (named so because the project ignores *.raw)
v1 in 0 dc 0 ac 1 pulse(0 1 0 1u 1u 5u 10u)
r1 in out 1k
c1 out 0 1n
.control
tran 1u 4u
ac dec 2 1k 100k
set filetype=ascii
setplot tran1
write rc_ascii.ngraw v(in) v(out)
set appendwrite
setplot ac1
write rc_ascii.ngraw v(out) i(v1)
unset appendwrite
set filetype=binary
setplot tran1
write rc_binary.ngraw v(in) v(out)
set appendwrite
setplot ac1
write rc_binary.ngraw v(out) i(v1)
.endc
.end

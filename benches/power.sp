fromb power: supply current while filtering a 25 kHz, 1 Vpp tone

vdd vdd 0 {vdd}
vinp inp0 0 sin(2.2 0.25 25k)
vinn inn0 0 sin(2.2 -0.25 25k)

.include benches/filter.spice
.include benches/start.spice

.control
* CMFB nodes start at vbn
op
let start_vbn = v(xdut.vbn)
alterparam cmfb_start = $&start_vbn
reset
save i(vdd) i(vdig)
tran 10n 25u
meas tran idd avg i(vdd) from=5u to=25u
meas tran idig avg i(vdig) from=5u to=25u
let power_mw = -idd * @vdd[dc] * 1000
let digital_uw = -idig * @vdig[dc] * 1e6
echo "power_mw = $&power_mw"
echo "digital_uw = $&digital_uw"
.endc
.end

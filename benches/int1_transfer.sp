fromb_int1_core transfer: charge-transfer ratio of the input and output-feedback branches

.param vstep = 0.05
.param tsettle = 8.375u
.param tleg = 3u

.include build/netlist/fromb_ota.spice
.include build/netlist/fromb_bias.spice
.include build/netlist/fromb_ref.spice
.include build/netlist/fromb_clkgen.spice
.include build/netlist/fromb_vcmbuf.spice

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vclk clk0 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)
rclk clk0 clk 100
cclk clk 0 1p

* four legs of six periods: input up and down, then feedback up and down, each changing in p2
vinp inp0 0 pwl(0 2.2 {tsettle} 2.2 {tsettle+1n} {2.2+vstep} {tsettle+tleg} {2.2+vstep}
+ {tsettle+tleg+1n} {2.2-vstep} {tsettle+2*tleg} {2.2-vstep} {tsettle+2*tleg+1n} 2.2)
vinn inn0 0 pwl(0 2.2 {tsettle} 2.2 {tsettle+1n} {2.2-vstep} {tsettle+tleg} {2.2-vstep}
+ {tsettle+tleg+1n} {2.2+vstep} {tsettle+2*tleg} {2.2+vstep} {tsettle+2*tleg+1n} 2.2)
vfbp fbp0 0 pwl(0 2.2 {tsettle+2*tleg} 2.2 {tsettle+2*tleg+1n} {2.2+vstep} {tsettle+3*tleg} {2.2+vstep}
+ {tsettle+3*tleg+1n} {2.2-vstep})
vfbn fbn0 0 pwl(0 2.2 {tsettle+2*tleg} 2.2 {tsettle+2*tleg+1n} {2.2-vstep} {tsettle+3*tleg} {2.2-vstep}
+ {tsettle+3*tleg+1n} {2.2+vstep})
rinp inp0 inp 500
rinn inn0 inn 500
rfbp fbp0 fbp 500
rfbn fbn0 fbn 500
xinwirep inp 0 cparasitic c=100f
xinwiren inn 0 cparasitic c=100f
xfbwirep fbp 0 cparasitic c=100f
xfbwiren fbn 0 cparasitic c=100f

xref vdd 0 vcmo vcmi tapg taps fromb_ref
xbuf vdd 0 vcmo vcms vbn fromb_vcmbuf
xbias vdd 0 vbp vbpc vbnc vbn fromb_bias
xclk vdd vdd_dig 0 clk p1 p1b p1d p1db p2 p2b p2d p2db fromb_clkgen
xdut vdd 0 inp inn fbp fbn sump sumn v1p v1n vcms vcmi p1 p1b p1d p1db p2 p2b p2d p2db fromb_int1_core
xota vdd 0 sumn sump v1p v1n vbp vbpc vbnc vbn vcms p1 p1b p2 p2b fromb_ota

.nodeset v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd}
.nodeset v(vcmo)={vdd*2/3} v(vcms)={vdd*2/3} v(vcmi)={vdd*5/33} v(xref.fo1)={vdd*2/3}
+ v(xref.fo2)={vdd*2/3} v(xref.fo3)={vdd*2/3} v(vbn)=0.73 v(vbp)={vdd-0.87}
.ic v(sump)=0.5 v(sumn)=0.5 v(xota.cmfb)=0.72 v(v1p)={vdd*2/3} v(v1n)={vdd*2/3}

.control
save v(v1p) v(v1n) v(p1)
tran 5n 20.9u
* each sample is read from the held output 5 ns before p1 falls through half the supply,
* ahead of the edge where the switches kick the output
let half = @vdd[dc] / 2
meas tran edge0 when v(p1)=$&half fall=1 td=8.375u
let held0 = edge0 - 5n
meas tran s0p find v(v1p) at=$&held0
meas tran s0n find v(v1n) at=$&held0
meas tran edge1 when v(p1)=$&half fall=1 td=11.375u
let held1 = edge1 - 5n
meas tran s1p find v(v1p) at=$&held1
meas tran s1n find v(v1n) at=$&held1
meas tran edge2 when v(p1)=$&half fall=1 td=14.375u
let held2 = edge2 - 5n
meas tran s2p find v(v1p) at=$&held2
meas tran s2n find v(v1n) at=$&held2
meas tran edge3 when v(p1)=$&half fall=1 td=17.375u
let held3 = edge3 - 5n
meas tran s3p find v(v1p) at=$&held3
meas tran s3n find v(v1n) at=$&held3
meas tran edge4 when v(p1)=$&half fall=1 td=20.375u
let held4 = edge4 - 5n
meas tran s4p find v(v1p) at=$&held4
meas tran s4n find v(v1n) at=$&held4

* each leg is six periods at 0.1 V differential, and the up and down legs cancel the drift
let s0 = s0p - s0n
let s1 = s1p - s1n
let s2 = s2p - s2n
let s3 = s3p - s3n
let s4 = s4p - s4n
let input_ratio = abs(2 * s1 - s0 - s2) / 1.2
let feedback_ratio = abs(2 * s3 - s2 - s4) / 1.2
* against a1 = a2 = 7/39, the design script's rounded units
let input_error = 100 * (input_ratio * 39 / 7 - 1)
let feedback_error = 100 * (feedback_ratio * 39 / 7 - 1)
let ratio_error_pct = (abs(input_error) + abs(feedback_error) + abs(abs(input_error) - abs(feedback_error))) / 2
print input_ratio feedback_ratio input_error feedback_error
print ratio_error_pct
.endc
.end

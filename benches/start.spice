* the clock generator's phase latch and the references need a start at fast, and the summing
* and CMFB nodes float at dc, so they and the OTA outputs start near their working levels
.nodeset v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p2)={vdd} v(xdut.p2d)={vdd} v(xdut.xclk.ls)=0 v(xdut.xclk.lsb)={vdd}
.nodeset v(xdut.vcmo)={vdd*2/3} v(xdut.vcms)={vdd*2/3} v(xdut.vcmi)={vdd*5/33} v(xdut.xref.fo1)={vdd*2/3}
+ v(xdut.xref.fo2)={vdd*2/3} v(xdut.xref.fo3)={vdd*2/3} v(xdut.vbn)=0.73 v(xdut.vbp)={vdd-0.87}
.ic v(xdut.v1p)={vdd*2/3} v(xdut.v1n)={vdd*2/3} v(outp)={vdd*2/3} v(outn)={vdd*2/3}

* Integrator 1's summing nodes sit below vcmi by about 0.47 of the input common mode's distance
* above vcmo, and integrator 2's at vcmi. A start elsewhere pumps vcmi, and through its
* capacitor vcmo, whose 10 us recovery would then set every pre-roll.
.ic v(xdut.sum1p)={vdd*5/33-0.47*(2.2-vdd*2/3)} v(xdut.sum1n)={vdd*5/33-0.47*(2.2-vdd*2/3)}
+ v(xdut.sum2p)={vdd*5/33} v(xdut.sum2n)={vdd*5/33}

* The sinks run at vbn's current density, so each CMFB node starts at vbn: every deck solves the
* operating point, sets cmfb_start to vbn's value and resets before its transient. A fixed start
* 66 mV off at slow threw the outputs' common mode 0.8 V up in 100 ns.
.param cmfb_start=0.73
.ic v(xdut.xota1.cmfb)={cmfb_start} v(xdut.xota2.cmfb)={cmfb_start}

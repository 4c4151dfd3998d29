* the clock generator's phase latch and the references need a start at fast, and the summing
* and CMFB nodes float at dc, so they and the OTA outputs start near their working levels
.nodeset v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p2)={vdd} v(xdut.p2d)={vdd} v(xdut.xclk.ls)=0 v(xdut.xclk.lsb)={vdd}
.nodeset v(xdut.vcmo)={vdd*2/3} v(xdut.vcmi)={vdd*5/33} v(xdut.xref.fo1)={vdd*2/3}
+ v(xdut.xref.fo2)={vdd*2/3} v(xdut.xref.fo3)={vdd*2/3} v(xdut.vbn)=0.73 v(xdut.vbp)={vdd-0.87}
.ic v(xdut.sum1p)=0.5 v(xdut.sum1n)=0.5 v(xdut.sum2p)=0.5 v(xdut.sum2n)=0.5
.ic v(xdut.xota1.cmfb)=0.72 v(xdut.xota2.cmfb)=0.72
.ic v(xdut.v1p)={vdd*2/3} v(xdut.v1n)={vdd*2/3} v(outp)={vdd*2/3} v(outn)={vdd*2/3}

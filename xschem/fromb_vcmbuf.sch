v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vbn}
T {nMOS-input follower of vcmo, single stage} -120 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1
l=3u
w=120u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 290 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail: four times the vbn diode} -40 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 260 0 0 {name=M2
l=1u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 230 0 0 {name=l5 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 340 260 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 380 290 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 260 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair: wide for gm, 80 um2 for 1.1 mV sigma} 320 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=M3
l=1u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 230 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 260 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 290 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 260 0 0 {name=l12 sig_type=std_logic lab=vss}
T {follower side of the pair} 680 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 560 0 0 {name=M4
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 530 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 560 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 380 590 0 0 {name=l15 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 380 560 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {mirror: its VSG near vdd/3, so that both halves sit at the same drain voltages} 320 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 560 0 0 {name=M5
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 530 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 560 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 740 590 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 560 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=M6
l=8u
w=54u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l24 sig_type=std_logic lab=vss}
T {decoupling, 2 pF: the dominant pole and the kick's reservoir} 1040 315 0 0 0.2 0.2 {}
T {wire loads} -120 720 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 860 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 0 830 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 890 0 0 {name=l26 sig_type=std_logic lab=vss}
T {to both cores} -40 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 860 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 360 830 0 0 {name=l27 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 360 890 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire load estimate} 320 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 860 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 890 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire load estimate} 680 915 0 0 0.2 0.2 {}

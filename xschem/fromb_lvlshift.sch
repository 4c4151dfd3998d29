v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vdd_dig}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=a}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=yb}
T {input inverter on vdd_dig} -120 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 290 0 0 {name=l3 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 20 260 0 0 {name=l4 sig_type=std_logic lab=vdd_dig}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 230 0 0 {name=l5 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 340 260 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 380 290 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 260 0 0 {name=l8 sig_type=std_logic lab=vss}
T {latch on vdd, outputs taken from its nodes} -120 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=M3
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} -20 460 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 490 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 460 0 0 {name=l12 sig_type=std_logic lab=vss}
T {beats M6 by 3x at 1.08 V, ss, -40 C} -40 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 460 0 0 {name=M4
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 430 0 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 340 460 0 0 {name=l14 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 380 490 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 460 0 0 {name=l16 sig_type=std_logic lab=vss}
T {beats M5 by 3x at 1.08 V, ss, -40 C} 320 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 460 0 0 {name=M5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 430 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 460 0 0 {name=l18 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 740 490 0 0 {name=l19 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 740 460 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pulls 0.5 pF up in about 30 ns} 680 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 460 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l22 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l23 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {pulls 0.5 pF up in about 30 ns} 1040 515 0 0 0.2 0.2 {}
T {wire loads} -120 520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 0 690 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire load estimate} -40 715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 660 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 0 {name=l27 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 360 690 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire load estimate} 320 715 0 0 0.2 0.2 {}

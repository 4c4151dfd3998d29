v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vdd_dig}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=a}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=yb}
T {input buffer on vdd_dig} -120 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=vdd_dig}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=M2
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 260 60 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 300 90 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {slow fall, small kick through M6} 240 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 30 0 0 {name=l9 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} 540 60 0 0 {name=l10 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 580 90 0 0 {name=l11 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 580 60 0 0 {name=l12 sig_type=std_logic lab=vdd_dig}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=M4
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 30 0 0 {name=l13 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 820 60 0 0 {name=l14 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 860 90 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {slow fall, small kick through M5} 800 115 0 0 0.2 0.2 {}
T {level shifter} -120 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M5
l=0.45u
w=3.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=abuf}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=vss}
T {3x the pull-up at 1.08 V, ss, -40 C} -40 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 260 0 0 {name=M6
l=0.45u
w=3.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 230 0 0 {name=l21 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 260 260 0 0 {name=l22 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 300 290 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 260 0 0 {name=l24 sig_type=std_logic lab=vss}
T {3x the pull-up at 1.08 V, ss, -40 C} 240 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 260 0 0 {name=M7
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 260 0 0 {name=l26 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 580 290 0 0 {name=l27 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 580 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {weak, so the pull-down wins} 520 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M8
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 860 290 0 0 {name=l31 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 860 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {weak, so the pull-down wins} 800 315 0 0 0.2 0.2 {}
T {output drivers on vdd} -120 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 460 0 0 {name=M9
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 460 0 0 {name=l34 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 20 490 0 0 {name=l35 sig_type=std_logic lab=yi}
C {devices/lab_pin.sym} 20 460 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {light load on the latch} -40 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 460 0 0 {name=M10
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 430 0 0 {name=l37 sig_type=std_logic lab=yi}
C {devices/lab_pin.sym} 260 460 0 0 {name=l38 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 300 490 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 460 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 460 0 0 {name=M11
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 430 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 460 0 0 {name=l42 sig_type=std_logic lab=yi}
C {devices/lab_pin.sym} 580 490 0 0 {name=l43 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 580 460 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {bank switch gates, near 0.5 pF} 520 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 460 0 0 {name=M12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 430 0 0 {name=l45 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 460 0 0 {name=l46 sig_type=std_logic lab=yi}
C {devices/lab_pin.sym} 860 490 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 460 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 460 0 0 {name=M13
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l50 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1140 490 0 0 {name=l51 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {bank switch gates, near 0.5 pF} 1080 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 460 0 0 {name=M14
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l53 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l54 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire loads} -120 520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l57 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 0 690 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire load estimate} -40 715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 660 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 0 {name=l59 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 280 690 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wire load estimate} 240 715 0 0 0.2 0.2 {}

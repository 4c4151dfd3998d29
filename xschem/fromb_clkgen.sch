v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vdd_dig}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=clk}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=p1}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=p1b}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=p1d}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=p1db}
C {devices/iopin.sym} -400 -40 0 0 {name=p9 lab=p2}
C {devices/iopin.sym} -400 -20 0 0 {name=p10 lab=p2b}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=p2d}
C {devices/iopin.sym} -400 20 0 0 {name=p12 lab=p2db}
T {input buffer on vdd_dig} -120 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=vdd_dig}
T {drives the next inverter only} -40 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 260 60 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 300 90 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {fast fall, early turn-on of the lsb pull-down} 240 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 30 0 0 {name=l9 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} 540 60 0 0 {name=l10 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 580 90 0 0 {name=l11 sig_type=std_logic lab=clk_l}
C {devices/lab_pin.sym} 580 60 0 0 {name=l12 sig_type=std_logic lab=vdd_dig}
T {fast turn-on of the lsb pull-down} 520 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=M4
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 30 0 0 {name=l13 sig_type=std_logic lab=clk_l}
C {devices/lab_pin.sym} 820 60 0 0 {name=l14 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 860 90 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {slow turn-off, make before break} 800 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 60 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l17 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1140 90 0 0 {name=l19 sig_type=std_logic lab=clkb_l}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l20 sig_type=std_logic lab=vdd_dig}
T {fast turn-on of the ls pull-down} 1080 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M6
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l21 sig_type=std_logic lab=clkb_l}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l24 sig_type=std_logic lab=vss}
T {slow turn-off, make before break} 1360 115 0 0 0.2 0.2 {}
T {level shifter} -120 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M7
l=0.45u
w=3.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=clk_l}
C {devices/lab_pin.sym} 20 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {3x the load at 1.08 V, ss, -40 C} -40 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 320 0 0 {name=M8
l=0.45u
w=3.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 290 0 0 {name=l29 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 260 320 0 0 {name=l30 sig_type=std_logic lab=clkb_l}
C {devices/lab_pin.sym} 300 350 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {3x the load at 1.08 V, ss, -40 C} 240 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 320 0 0 {name=M9
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 290 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 320 0 0 {name=l34 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 580 350 0 0 {name=l35 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 580 320 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {weak load, small gate against coupling} 520 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=M10
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 290 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l38 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 860 350 0 0 {name=l39 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 860 320 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {weak load, small gate against coupling} 800 375 0 0 0.2 0.2 {}
T {phase 1 non-overlap gate} -120 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 580 0 0 {name=M11
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 580 0 0 {name=l42 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 20 610 0 0 {name=l43 sig_type=std_logic lab=nor1_mid}
C {devices/lab_pin.sym} 20 580 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {weak rise into the ramp cap} -40 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 580 0 0 {name=M12
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 550 0 0 {name=l45 sig_type=std_logic lab=nor1_mid}
C {devices/lab_pin.sym} 260 580 0 0 {name=l46 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 300 610 0 0 {name=l47 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 300 580 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {weak rise into the ramp cap} 240 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 580 0 0 {name=M13
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 550 0 0 {name=l49 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 540 580 0 0 {name=l50 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 580 610 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 580 0 0 {name=l52 sig_type=std_logic lab=vss}
T {fast fall ends the phase} 520 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 580 0 0 {name=M14
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 550 0 0 {name=l53 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 820 580 0 0 {name=l54 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 860 610 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 580 0 0 {name=l56 sig_type=std_logic lab=vss}
T {fast fall ends the phase} 800 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 580 0 0 {name=M15
l=8u
w=8.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 550 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 580 0 0 {name=l58 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 1140 610 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l60 sig_type=std_logic lab=vss}
T {300 fF ramp sets the non-overlap} 1080 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 580 0 0 {name=M16
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 580 0 0 {name=l62 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l63 sig_type=std_logic lab=nor1b}
C {devices/lab_pin.sym} 1420 580 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {squares the ramp for the driver} 1360 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 580 0 0 {name=M17
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l65 sig_type=std_logic lab=nor1b}
C {devices/lab_pin.sym} 1660 580 0 0 {name=l66 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 1700 610 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 580 0 0 {name=l68 sig_type=std_logic lab=vss}
T {squares the ramp for the driver} 1640 635 0 0 0.2 0.2 {}
T {phase 1 drivers} -120 740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=M18
l=0.4u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 810 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 840 0 0 {name=l70 sig_type=std_logic lab=nor1b}
C {devices/lab_pin.sym} 20 870 0 0 {name=l71 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 840 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {200 fF line, edges under 2 ns} -40 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 840 0 0 {name=M19
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 810 0 0 {name=l73 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 260 840 0 0 {name=l74 sig_type=std_logic lab=nor1b}
C {devices/lab_pin.sym} 300 870 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 840 0 0 {name=l76 sig_type=std_logic lab=vss}
T {200 fF line, edges under 2 ns} 240 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 840 0 0 {name=M20
l=0.4u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 810 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 840 0 0 {name=l78 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 580 870 0 0 {name=l79 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 580 840 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {200 fF line, edges under 2 ns} 520 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 840 0 0 {name=M21
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 810 0 0 {name=l81 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 820 840 0 0 {name=l82 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 860 870 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 840 0 0 {name=l84 sig_type=std_logic lab=vss}
T {200 fF line, edges under 2 ns} 800 895 0 0 0.2 0.2 {}
T {phase 1 lag and delayed drivers} -120 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=M22
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l86 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l87 sig_type=std_logic lab=lag1}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {weak charge of the lag cap} -40 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1100 0 0 {name=M23
l=0.7u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l89 sig_type=std_logic lab=lag1}
C {devices/lab_pin.sym} 260 1100 0 0 {name=l90 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {longer to match the rise} 240 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1100 0 0 {name=M24
l=6.2u
w=6.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1070 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l94 sig_type=std_logic lab=lag1}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {180 fF ramp sets the lag} 520 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1100 0 0 {name=M25
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l98 sig_type=std_logic lab=lag1}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l99 sig_type=std_logic lab=lag1b}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {squares the ramp for the driver} 800 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1100 0 0 {name=M26
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1070 0 0 {name=l101 sig_type=std_logic lab=lag1b}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l102 sig_type=std_logic lab=lag1}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {squares the ramp for the driver} 1080 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1100 0 0 {name=M27
l=0.4u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l106 sig_type=std_logic lab=lag1b}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l107 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {200 fF line, edges under 2 ns} 1360 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1100 0 0 {name=M28
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l109 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l110 sig_type=std_logic lab=lag1b}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {200 fF line, edges under 2 ns} 1640 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1100 0 0 {name=M29
l=0.4u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 1070 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1100 0 0 {name=l114 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1980 1130 0 0 {name=l115 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {200 fF line, edges under 2 ns} 1920 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1100 0 0 {name=M30
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1070 0 0 {name=l117 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l118 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {200 fF line, edges under 2 ns} 2200 1155 0 0 0.2 0.2 {}
T {phase 2 non-overlap gate} -120 1260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1360 0 0 {name=M31
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l122 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l123 sig_type=std_logic lab=nor2_mid}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {weak rise into the ramp cap} -40 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1360 0 0 {name=M32
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l125 sig_type=std_logic lab=nor2_mid}
C {devices/lab_pin.sym} 260 1360 0 0 {name=l126 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 300 1390 0 0 {name=l127 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 300 1360 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {weak rise into the ramp cap} 240 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1360 0 0 {name=M33
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1330 0 0 {name=l129 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 540 1360 0 0 {name=l130 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1360 0 0 {name=l132 sig_type=std_logic lab=vss}
T {fast fall ends the phase} 520 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1360 0 0 {name=M34
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l133 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l134 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 860 1390 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1360 0 0 {name=l136 sig_type=std_logic lab=vss}
T {fast fall ends the phase} 800 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1360 0 0 {name=M35
l=8u
w=8.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1330 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1360 0 0 {name=l138 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1360 0 0 {name=l140 sig_type=std_logic lab=vss}
T {300 fF ramp sets the non-overlap} 1080 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1360 0 0 {name=M36
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1360 0 0 {name=l142 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 1420 1390 0 0 {name=l143 sig_type=std_logic lab=nor2b}
C {devices/lab_pin.sym} 1420 1360 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {squares the ramp for the driver} 1360 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1360 0 0 {name=M37
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l145 sig_type=std_logic lab=nor2b}
C {devices/lab_pin.sym} 1660 1360 0 0 {name=l146 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1360 0 0 {name=l148 sig_type=std_logic lab=vss}
T {squares the ramp for the driver} 1640 1415 0 0 0.2 0.2 {}
T {phase 2 drivers} -120 1520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1620 0 0 {name=M38
l=0.4u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l150 sig_type=std_logic lab=nor2b}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l151 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {200 fF line, edges under 2 ns} -40 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1620 0 0 {name=M39
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l153 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 260 1620 0 0 {name=l154 sig_type=std_logic lab=nor2b}
C {devices/lab_pin.sym} 300 1650 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1620 0 0 {name=l156 sig_type=std_logic lab=vss}
T {200 fF line, edges under 2 ns} 240 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1620 0 0 {name=M40
l=0.4u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1590 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1620 0 0 {name=l158 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l159 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 580 1620 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {200 fF line, edges under 2 ns} 520 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1620 0 0 {name=M41
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1590 0 0 {name=l161 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l162 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 860 1650 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1620 0 0 {name=l164 sig_type=std_logic lab=vss}
T {200 fF line, edges under 2 ns} 800 1675 0 0 0.2 0.2 {}
T {phase 2 lag and delayed drivers} -120 1780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1880 0 0 {name=M42
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l166 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l167 sig_type=std_logic lab=lag2}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {weak charge of the lag cap} -40 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1880 0 0 {name=M43
l=0.7u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1850 0 0 {name=l169 sig_type=std_logic lab=lag2}
C {devices/lab_pin.sym} 260 1880 0 0 {name=l170 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 300 1910 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1880 0 0 {name=l172 sig_type=std_logic lab=vss}
T {longer to match the rise} 240 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1880 0 0 {name=M44
l=6.2u
w=6.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1880 0 0 {name=l174 sig_type=std_logic lab=lag2}
C {devices/lab_pin.sym} 580 1910 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1880 0 0 {name=l176 sig_type=std_logic lab=vss}
T {180 fF ramp sets the lag} 520 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1880 0 0 {name=M45
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1880 0 0 {name=l178 sig_type=std_logic lab=lag2}
C {devices/lab_pin.sym} 860 1910 0 0 {name=l179 sig_type=std_logic lab=lag2b}
C {devices/lab_pin.sym} 860 1880 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {squares the ramp for the driver} 800 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1880 0 0 {name=M46
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1850 0 0 {name=l181 sig_type=std_logic lab=lag2b}
C {devices/lab_pin.sym} 1100 1880 0 0 {name=l182 sig_type=std_logic lab=lag2}
C {devices/lab_pin.sym} 1140 1910 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1880 0 0 {name=l184 sig_type=std_logic lab=vss}
T {squares the ramp for the driver} 1080 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1880 0 0 {name=M47
l=0.4u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1850 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1880 0 0 {name=l186 sig_type=std_logic lab=lag2b}
C {devices/lab_pin.sym} 1420 1910 0 0 {name=l187 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1420 1880 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {200 fF line, edges under 2 ns} 1360 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1880 0 0 {name=M48
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l189 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1660 1880 0 0 {name=l190 sig_type=std_logic lab=lag2b}
C {devices/lab_pin.sym} 1700 1910 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1880 0 0 {name=l192 sig_type=std_logic lab=vss}
T {200 fF line, edges under 2 ns} 1640 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1880 0 0 {name=M49
l=0.4u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 1850 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1880 0 0 {name=l194 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1980 1910 0 0 {name=l195 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 1980 1880 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {200 fF line, edges under 2 ns} 1920 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1880 0 0 {name=M50
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1850 0 0 {name=l197 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 2220 1880 0 0 {name=l198 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 2260 1910 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1880 0 0 {name=l200 sig_type=std_logic lab=vss}
T {200 fF line, edges under 2 ns} 2200 1935 0 0 0.2 0.2 {}
T {wire loads} -120 2120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2260 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l201 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 0 2290 0 0 {name=l202 sig_type=std_logic lab=vss}
T {wire load estimate} -40 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 2260 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 280 2230 0 0 {name=l203 sig_type=std_logic lab=clk_l}
C {devices/lab_pin.sym} 280 2290 0 0 {name=l204 sig_type=std_logic lab=vss}
T {wire load estimate} 240 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 2260 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 560 2230 0 0 {name=l205 sig_type=std_logic lab=clkb_l}
C {devices/lab_pin.sym} 560 2290 0 0 {name=l206 sig_type=std_logic lab=vss}
T {wire load estimate} 520 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2260 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 2230 0 0 {name=l207 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 840 2290 0 0 {name=l208 sig_type=std_logic lab=vss}
T {wire load estimate} 800 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 2260 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1120 2230 0 0 {name=l209 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 1120 2290 0 0 {name=l210 sig_type=std_logic lab=vss}
T {wire load estimate} 1080 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2260 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 2230 0 0 {name=l211 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 1400 2290 0 0 {name=l212 sig_type=std_logic lab=vss}
T {wire load estimate} 1360 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2260 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2230 0 0 {name=l213 sig_type=std_logic lab=nor1b}
C {devices/lab_pin.sym} 1680 2290 0 0 {name=l214 sig_type=std_logic lab=vss}
T {wire load estimate} 1640 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 2260 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1960 2230 0 0 {name=l215 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 1960 2290 0 0 {name=l216 sig_type=std_logic lab=vss}
T {wire load estimate} 1920 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 2260 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2240 2230 0 0 {name=l217 sig_type=std_logic lab=nor2b}
C {devices/lab_pin.sym} 2240 2290 0 0 {name=l218 sig_type=std_logic lab=vss}
T {wire load estimate} 2200 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2260 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2520 2230 0 0 {name=l219 sig_type=std_logic lab=lag1}
C {devices/lab_pin.sym} 2520 2290 0 0 {name=l220 sig_type=std_logic lab=vss}
T {wire load estimate} 2480 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 2260 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2800 2230 0 0 {name=l221 sig_type=std_logic lab=lag1b}
C {devices/lab_pin.sym} 2800 2290 0 0 {name=l222 sig_type=std_logic lab=vss}
T {wire load estimate} 2760 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3080 2260 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3080 2230 0 0 {name=l223 sig_type=std_logic lab=lag2}
C {devices/lab_pin.sym} 3080 2290 0 0 {name=l224 sig_type=std_logic lab=vss}
T {wire load estimate} 3040 2315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2560 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l225 sig_type=std_logic lab=lag2b}
C {devices/lab_pin.sym} 0 2590 0 0 {name=l226 sig_type=std_logic lab=vss}
T {wire load estimate} -40 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 2560 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 280 2530 0 0 {name=l227 sig_type=std_logic lab=nor1_mid}
C {devices/lab_pin.sym} 280 2590 0 0 {name=l228 sig_type=std_logic lab=vss}
T {wire load estimate} 240 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 2560 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 560 2530 0 0 {name=l229 sig_type=std_logic lab=nor2_mid}
C {devices/lab_pin.sym} 560 2590 0 0 {name=l230 sig_type=std_logic lab=vss}
T {wire load estimate} 520 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2560 0 0 {name=C16 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 840 2530 0 0 {name=l231 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 2590 0 0 {name=l232 sig_type=std_logic lab=vss}
T {to both cores} 800 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 2560 0 0 {name=C17 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1120 2530 0 0 {name=l233 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1120 2590 0 0 {name=l234 sig_type=std_logic lab=vss}
T {to both cores} 1080 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2560 0 0 {name=C18 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 2530 0 0 {name=l235 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1400 2590 0 0 {name=l236 sig_type=std_logic lab=vss}
T {to both cores} 1360 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2560 0 0 {name=C19 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2530 0 0 {name=l237 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 1680 2590 0 0 {name=l238 sig_type=std_logic lab=vss}
T {to both cores} 1640 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 2560 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1960 2530 0 0 {name=l239 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1960 2590 0 0 {name=l240 sig_type=std_logic lab=vss}
T {to both cores} 1920 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 2560 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2240 2530 0 0 {name=l241 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 2240 2590 0 0 {name=l242 sig_type=std_logic lab=vss}
T {to both cores} 2200 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2560 0 0 {name=C22 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2520 2530 0 0 {name=l243 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 2520 2590 0 0 {name=l244 sig_type=std_logic lab=vss}
T {to both cores} 2480 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 2560 0 0 {name=C23 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2800 2530 0 0 {name=l245 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 2800 2590 0 0 {name=l246 sig_type=std_logic lab=vss}
T {to both cores} 2760 2615 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1
l=1.4u
w=14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {mirror: one p unit, 10 uA, sources' length} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -300 0 0 {name=M2
l=1.4u
w=14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {mirror: one p unit} 280 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M3
l=3u
w=30u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {reference: one n unit, sinks' length} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -100 0 0 {name=M4
l=3u
w=120u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -130 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 260 -70 0 0 {name=l15 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {four n units} 280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 60 0 0 {name=R1
w=1u
l=31u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 30 0 0 {name=l17 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 260 90 0 0 {name=l18 sig_type=std_logic lab=vss}
T {sets the reference current} 300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -300 0 0 {name=M5
l=1.4u
w=14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l21 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {one p unit} 520 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=M6
l=1u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l23 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l24 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l25 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l26 sig_type=std_logic lab=vss}
T {n cascode replica: 14 times the density} 520 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -300 0 0 {name=M7
l=1u
w=2.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l27 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l29 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {p cascode replica: 9 times the density, sets the source margin} 760 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -100 0 0 {name=M8
l=3u
w=30u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -130 0 0 {name=l31 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 -70 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l34 sig_type=std_logic lab=vss}
T {one n unit} 760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -400 0 0 {name=M9
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -370 0 0 {name=l63 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=M14
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l64 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l37 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {start-up pull-up: 0.5/20 as two 10 um halves, 1.4 to 3.7 uA} 1000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=M10
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -130 0 0 {name=l39 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 -70 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
T {start-up release} 1000 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=M11
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l44 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {start-up kick} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=M12
l=3u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 50 0 0 {name=l55 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 460 80 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 500 110 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 80 0 0 {name=l58 sig_type=std_logic lab=vss}
T {sink replica: half the sinks' density, just in triode} 520 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -460 0 0 {name=M13
l=1.4u
w=28u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -490 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -460 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l61 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 740 -460 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {source replica: half the sources' density, just in triode} 760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 240 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 210 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 200 270 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire load estimate} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 240 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 360 210 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 360 270 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 240 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 520 210 0 0 {name=l51 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 520 270 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 240 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 680 210 0 0 {name=l53 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 680 270 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vbpc}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vbnc}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vbn}
C {sg13g2_pr/cap_cpara.sym} 840 240 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 210 0 0 {name=l67 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 840 270 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 240 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l69 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 240 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1160 210 0 0 {name=l71 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1160 270 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 240 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l73 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 240 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1480 210 0 0 {name=l75 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 1480 270 0 0 {name=l76 sig_type=std_logic lab=vss}
T {inner wire loads} 880 180 0 0 0.2 0.2 {}

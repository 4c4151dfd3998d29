v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -480 0 0 {name=M1
l=1.4u
w=140u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -510 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -480 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail: ten bias units, 100 uA} 480 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -320 0 0 {name=M2
l=1u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -350 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 240 -290 0 0 {name=l7 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 240 -320 0 0 {name=l8 sig_type=std_logic lab=tail}
T {input pair: 1 um long, since the 3 nm length mismatch set the offset at 0.5 um} 260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -320 0 0 {name=M3
l=1u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -320 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 680 -290 0 0 {name=l11 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input pair: 1 um long, since the 3 nm length mismatch set the offset at 0.5 um} 700 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=M4
l=1.4u
w=70u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l15 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {source: five units, 98 um2, its vt mismatch reaches the input at 0.6} 40 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -480 0 0 {name=M5
l=1.4u
w=70u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -480 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l19 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 900 -480 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {source: five units, 98 um2, its vt mismatch reaches the input at 0.6} 920 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=M6
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l21 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {p cascode: half density for headroom} 40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -320 0 0 {name=M7
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -350 0 0 {name=l25 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 860 -320 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 900 -290 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 -320 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {p cascode: half density for headroom} 920 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=M8
l=1u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l30 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l31 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l32 sig_type=std_logic lab=vss}
T {n cascode: five units} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -160 0 0 {name=M9
l=1u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 860 -160 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l35 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 900 -160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {n cascode: five units} 920 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M10
l=3u
w=320u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l37 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sink: ten units and 7% for its lower drain voltage, 960 um2} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=M11
l=3u
w=320u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l41 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 860 0 0 0 {name=l42 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 900 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {sink: ten units and 7% for its lower drain voltage, 960 um2} 920 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -320 0 0 {name=M12
l=4.5u
w=27u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l45 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l46 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l47 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cmfb sense: six unit gates} 1240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -160 0 0 {name=M13
l=4.5u
w=27u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=l49 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l50 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l51 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cmfb sense: six unit gates} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -320 0 0 {name=M14
l=4.5u
w=9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -350 0 0 {name=l53 sig_type=std_logic lab=cfbsp}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l54 sig_type=std_logic lab=cfbgp}
C {devices/lab_pin.sym} 1660 -290 0 0 {name=l55 sig_type=std_logic lab=cfbsp}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l56 sig_type=std_logic lab=vss}
T {cmfb refresh: two unit gates} 1680 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -160 0 0 {name=M15
l=4.5u
w=9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -190 0 0 {name=l57 sig_type=std_logic lab=cfbsn}
C {devices/lab_pin.sym} 1620 -160 0 0 {name=l58 sig_type=std_logic lab=cfbgn}
C {devices/lab_pin.sym} 1660 -130 0 0 {name=l59 sig_type=std_logic lab=cfbsn}
C {devices/lab_pin.sym} 1660 -160 0 0 {name=l60 sig_type=std_logic lab=vss}
T {cmfb refresh: two unit gates} 1680 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -320 0 0 {name=M16
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l61 sig_type=std_logic lab=cfbgp}
C {devices/lab_pin.sym} 1940 -320 0 0 {name=l62 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1980 -290 0 0 {name=l63 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1980 -320 0 0 {name=l64 sig_type=std_logic lab=vss}
T {switch: minimum} 2000 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -210 0 0 {name=M17
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l65 sig_type=std_logic lab=cfbgp}
C {devices/lab_pin.sym} 1940 -210 0 0 {name=l66 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l67 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1980 -210 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -320 0 0 {name=M18
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -350 0 0 {name=l69 sig_type=std_logic lab=cfbgn}
C {devices/lab_pin.sym} 2160 -320 0 0 {name=l70 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2200 -290 0 0 {name=l71 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 2200 -320 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -210 0 0 {name=M19
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -240 0 0 {name=l73 sig_type=std_logic lab=cfbgn}
C {devices/lab_pin.sym} 2160 -210 0 0 {name=l74 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2200 -180 0 0 {name=l75 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 2200 -210 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -320 0 0 {name=M20
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l77 sig_type=std_logic lab=cfbsp}
C {devices/lab_pin.sym} 2380 -320 0 0 {name=l78 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2420 -290 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -320 0 0 {name=M21
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 -350 0 0 {name=l81 sig_type=std_logic lab=cfbsn}
C {devices/lab_pin.sym} 2600 -320 0 0 {name=l82 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2640 -290 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2640 -320 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -80 0 0 {name=M22
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -110 0 0 {name=l85 sig_type=std_logic lab=cfbgp}
C {devices/lab_pin.sym} 1940 -80 0 0 {name=l86 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l87 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l88 sig_type=std_logic lab=vss}
T {switch: minimum} 2000 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 30 0 0 {name=M23
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l89 sig_type=std_logic lab=cfbgp}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l90 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -80 0 0 {name=M24
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -110 0 0 {name=l93 sig_type=std_logic lab=cfbgn}
C {devices/lab_pin.sym} 2160 -80 0 0 {name=l94 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2200 -50 0 0 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2200 -80 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 30 0 0 {name=M25
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l97 sig_type=std_logic lab=cfbgn}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l98 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 2200 60 0 0 {name=l99 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -80 0 0 {name=M26
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l101 sig_type=std_logic lab=cfbsp}
C {devices/lab_pin.sym} 2380 -80 0 0 {name=l102 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l103 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -80 0 0 {name=M27
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 -110 0 0 {name=l105 sig_type=std_logic lab=cfbsn}
C {devices/lab_pin.sym} 2600 -80 0 0 {name=l106 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2640 -50 0 0 {name=l107 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2640 -80 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=l109 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 330 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load estimate} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 0 {name=l111 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 330 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l113 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 520 330 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 680 270 0 0 {name=l115 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 680 330 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 270 0 0 {name=l117 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 840 330 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l119 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vbpc}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vbnc}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=vbn}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vcmo}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=p1}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=p1b}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=p2}
C {devices/iopin.sym} -400 -120 0 0 {name=p15 lab=p2b}

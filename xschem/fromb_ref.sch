v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder} -120 -40 0 0 0.4 0.4 {}
T {ladder unit: 5 kohm, 33 in series for 20 uA} -40 115 0 0 0.2 0.2 {}
T {17 units between the taps} -40 375 0 0 0.2 0.2 {}
T {5 units: tap at 5/33 of vdd} -40 895 0 0 0.2 0.2 {}
T {vcmo low-pass} -120 1000 0 0 0.4 0.4 {}
T {350 kohm in four: pole near 15 kHz} -40 1155 0 0 0.2 0.2 {}
T {17 pF of gate, 37 fingers of 10 x 10 um} 1080 1155 0 0 0.2 0.2 {}
T {route to the cores} 1360 1155 0 0 0.2 0.2 {}
T {vcmi low-pass} -120 1260 0 0 0.4 0.4 {}
T {60 kohm: pole near 270 kHz} -40 1415 0 0 0.2 0.2 {}
T {8 pF from vcmo, since 0.5 V would not invert} 240 1415 0 0 0.2 0.2 {}
T {route to the cores} 520 1415 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vcmo}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vcmi}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=tapg}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=taps}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R1
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 90 0 0 {name=l2 sig_type=std_logic lab=upper1}
C {sg13g2_pr/rppd.sym} 280 60 0 0 {name=R2
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 30 0 0 {name=l3 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 280 90 0 0 {name=l4 sig_type=std_logic lab=upper2}
C {sg13g2_pr/rppd.sym} 560 60 0 0 {name=R3
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 30 0 0 {name=l5 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 560 90 0 0 {name=l6 sig_type=std_logic lab=upper3}
C {sg13g2_pr/rppd.sym} 840 60 0 0 {name=R4
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 30 0 0 {name=l7 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 840 90 0 0 {name=l8 sig_type=std_logic lab=upper4}
C {sg13g2_pr/rppd.sym} 1120 60 0 0 {name=R5
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l9 sig_type=std_logic lab=upper4}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l10 sig_type=std_logic lab=upper5}
C {sg13g2_pr/rppd.sym} 1400 60 0 0 {name=R6
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l11 sig_type=std_logic lab=upper5}
C {devices/lab_pin.sym} 1400 90 0 0 {name=l12 sig_type=std_logic lab=upper6}
C {sg13g2_pr/rppd.sym} 1680 60 0 0 {name=R7
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l13 sig_type=std_logic lab=upper6}
C {devices/lab_pin.sym} 1680 90 0 0 {name=l14 sig_type=std_logic lab=upper7}
C {sg13g2_pr/rppd.sym} 1960 60 0 0 {name=R8
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l15 sig_type=std_logic lab=upper7}
C {devices/lab_pin.sym} 1960 90 0 0 {name=l16 sig_type=std_logic lab=upper8}
C {sg13g2_pr/rppd.sym} 2240 60 0 0 {name=R9
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l17 sig_type=std_logic lab=upper8}
C {devices/lab_pin.sym} 2240 90 0 0 {name=l18 sig_type=std_logic lab=upper9}
C {sg13g2_pr/rppd.sym} 2520 60 0 0 {name=R10
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l19 sig_type=std_logic lab=upper9}
C {devices/lab_pin.sym} 2520 90 0 0 {name=l20 sig_type=std_logic lab=upper10}
C {sg13g2_pr/rppd.sym} 2800 60 0 0 {name=R11
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l21 sig_type=std_logic lab=upper10}
C {devices/lab_pin.sym} 2800 90 0 0 {name=l22 sig_type=std_logic lab=tapg}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R12
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 290 0 0 {name=l23 sig_type=std_logic lab=tapg}
C {devices/lab_pin.sym} 0 350 0 0 {name=l24 sig_type=std_logic lab=middle1}
C {sg13g2_pr/rppd.sym} 280 320 0 0 {name=R13
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 290 0 0 {name=l25 sig_type=std_logic lab=middle1}
C {devices/lab_pin.sym} 280 350 0 0 {name=l26 sig_type=std_logic lab=middle2}
C {sg13g2_pr/rppd.sym} 560 320 0 0 {name=R14
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 290 0 0 {name=l27 sig_type=std_logic lab=middle2}
C {devices/lab_pin.sym} 560 350 0 0 {name=l28 sig_type=std_logic lab=middle3}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=R15
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 290 0 0 {name=l29 sig_type=std_logic lab=middle3}
C {devices/lab_pin.sym} 840 350 0 0 {name=l30 sig_type=std_logic lab=middle4}
C {sg13g2_pr/rppd.sym} 1120 320 0 0 {name=R16
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l31 sig_type=std_logic lab=middle4}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l32 sig_type=std_logic lab=middle5}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=R17
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 290 0 0 {name=l33 sig_type=std_logic lab=middle5}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l34 sig_type=std_logic lab=middle6}
C {sg13g2_pr/rppd.sym} 1680 320 0 0 {name=R18
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l35 sig_type=std_logic lab=middle6}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l36 sig_type=std_logic lab=middle7}
C {sg13g2_pr/rppd.sym} 1960 320 0 0 {name=R19
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1960 290 0 0 {name=l37 sig_type=std_logic lab=middle7}
C {devices/lab_pin.sym} 1960 350 0 0 {name=l38 sig_type=std_logic lab=middle8}
C {sg13g2_pr/rppd.sym} 2240 320 0 0 {name=R20
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2240 290 0 0 {name=l39 sig_type=std_logic lab=middle8}
C {devices/lab_pin.sym} 2240 350 0 0 {name=l40 sig_type=std_logic lab=middle9}
C {sg13g2_pr/rppd.sym} 2520 320 0 0 {name=R21
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2520 290 0 0 {name=l41 sig_type=std_logic lab=middle9}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l42 sig_type=std_logic lab=middle10}
C {sg13g2_pr/rppd.sym} 2800 320 0 0 {name=R22
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2800 290 0 0 {name=l43 sig_type=std_logic lab=middle10}
C {devices/lab_pin.sym} 2800 350 0 0 {name=l44 sig_type=std_logic lab=middle11}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=R23
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 550 0 0 {name=l45 sig_type=std_logic lab=middle11}
C {devices/lab_pin.sym} 0 610 0 0 {name=l46 sig_type=std_logic lab=middle12}
C {sg13g2_pr/rppd.sym} 280 580 0 0 {name=R24
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 550 0 0 {name=l47 sig_type=std_logic lab=middle12}
C {devices/lab_pin.sym} 280 610 0 0 {name=l48 sig_type=std_logic lab=middle13}
C {sg13g2_pr/rppd.sym} 560 580 0 0 {name=R25
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 550 0 0 {name=l49 sig_type=std_logic lab=middle13}
C {devices/lab_pin.sym} 560 610 0 0 {name=l50 sig_type=std_logic lab=middle14}
C {sg13g2_pr/rppd.sym} 840 580 0 0 {name=R26
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 550 0 0 {name=l51 sig_type=std_logic lab=middle14}
C {devices/lab_pin.sym} 840 610 0 0 {name=l52 sig_type=std_logic lab=middle15}
C {sg13g2_pr/rppd.sym} 1120 580 0 0 {name=R27
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l53 sig_type=std_logic lab=middle15}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l54 sig_type=std_logic lab=middle16}
C {sg13g2_pr/rppd.sym} 1400 580 0 0 {name=R28
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 550 0 0 {name=l55 sig_type=std_logic lab=middle16}
C {devices/lab_pin.sym} 1400 610 0 0 {name=l56 sig_type=std_logic lab=taps}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=R29
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 810 0 0 {name=l57 sig_type=std_logic lab=taps}
C {devices/lab_pin.sym} 0 870 0 0 {name=l58 sig_type=std_logic lab=lower1}
C {sg13g2_pr/rppd.sym} 280 840 0 0 {name=R30
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 810 0 0 {name=l59 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 280 870 0 0 {name=l60 sig_type=std_logic lab=lower2}
C {sg13g2_pr/rppd.sym} 560 840 0 0 {name=R31
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 810 0 0 {name=l61 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 560 870 0 0 {name=l62 sig_type=std_logic lab=lower3}
C {sg13g2_pr/rppd.sym} 840 840 0 0 {name=R32
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 810 0 0 {name=l63 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 840 870 0 0 {name=l64 sig_type=std_logic lab=lower4}
C {sg13g2_pr/rppd.sym} 1120 840 0 0 {name=R33
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1120 810 0 0 {name=l65 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R34
w=0.5u
l=170u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l67 sig_type=std_logic lab=tapg}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l68 sig_type=std_logic lab=fo1}
C {sg13g2_pr/rppd.sym} 280 1100 0 0 {name=R35
w=0.5u
l=170u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l69 sig_type=std_logic lab=fo1}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l70 sig_type=std_logic lab=fo2}
C {sg13g2_pr/rppd.sym} 560 1100 0 0 {name=R36
w=0.5u
l=170u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l71 sig_type=std_logic lab=fo2}
C {devices/lab_pin.sym} 560 1130 0 0 {name=l72 sig_type=std_logic lab=fo3}
C {sg13g2_pr/rppd.sym} 840 1100 0 0 {name=R37
w=0.5u
l=170u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l73 sig_type=std_logic lab=fo3}
C {devices/lab_pin.sym} 840 1130 0 0 {name=l74 sig_type=std_logic lab=vcmo}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1100 0 0 {name=M1
l=10u
w=370u
ng=37
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1070 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l76 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1100 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l79 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=R38
w=0.5u
l=116u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l81 sig_type=std_logic lab=taps}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l82 sig_type=std_logic lab=vcmi}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1360 0 0 {name=M2
l=10u
w=170u
ng=17
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l83 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 260 1360 0 0 {name=l84 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 300 1390 0 0 {name=l85 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 300 1360 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 1360 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 560 1330 0 0 {name=l87 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 560 1390 0 0 {name=l88 sig_type=std_logic lab=vss}

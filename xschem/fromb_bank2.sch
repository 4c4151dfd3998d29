v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=sump}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=sumn}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=tapg}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=taps}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=join0}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=join0b}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=join1}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=join1b}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=park0}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=park0b}
C {devices/iopin.sym} -400 -120 0 0 {name=p15 lab=park1}
C {devices/iopin.sym} -400 -100 0 0 {name=p16 lab=park1b}
T {bank 0, 15 units, p side} -120 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MC0p
l=4.5u
w=67.5u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=g0p}
C {devices/lab_pin.sym} 20 290 0 0 {name=l3 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 20 260 0 0 {name=l4 sig_type=std_logic lab=vss}
T {15 units, 1.33 pF, weight 1 of integrator 2} -40 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MJP0p
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 230 0 0 {name=l5 sig_type=std_logic lab=g0p}
C {devices/lab_pin.sym} 340 260 0 0 {name=l6 sig_type=std_logic lab=join0b}
C {devices/lab_pin.sym} 380 290 0 0 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 260 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {10 um, 1.3 pF in under 4 ns down to 1.7 V} 320 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=MJS0p
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 230 0 0 {name=l9 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 700 260 0 0 {name=l10 sig_type=std_logic lab=join0}
C {devices/lab_pin.sym} 740 290 0 0 {name=l11 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 740 260 0 0 {name=l12 sig_type=std_logic lab=vss}
T {5 um, about 70 ohm for 20 um at 0.5 V} 680 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=MPP0p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l13 sig_type=std_logic lab=g0p}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l14 sig_type=std_logic lab=park0b}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l15 sig_type=std_logic lab=tapg}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {parked on the 2/3 tap, 37 kohm behind it} 1040 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=MPS0p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l17 sig_type=std_logic lab=taps}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l18 sig_type=std_logic lab=park0}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l19 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l20 sig_type=std_logic lab=vss}
T {parked on the 0.152 tap, 21 kohm behind it} 1400 315 0 0 0.2 0.2 {}
T {bank 0, 15 units, n side} -120 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MC0n
l=4.5u
w=67.5u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l21 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} -20 460 0 0 {name=l22 sig_type=std_logic lab=g0n}
C {devices/lab_pin.sym} 20 490 0 0 {name=l23 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 20 460 0 0 {name=l24 sig_type=std_logic lab=vss}
T {15 units, 1.33 pF, weight 1 of integrator 2} -40 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 460 0 0 {name=MJP0n
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 430 0 0 {name=l25 sig_type=std_logic lab=g0n}
C {devices/lab_pin.sym} 340 460 0 0 {name=l26 sig_type=std_logic lab=join0b}
C {devices/lab_pin.sym} 380 490 0 0 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 460 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 460 0 0 {name=MJS0n
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 430 0 0 {name=l29 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 700 460 0 0 {name=l30 sig_type=std_logic lab=join0}
C {devices/lab_pin.sym} 740 490 0 0 {name=l31 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 740 460 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 460 0 0 {name=MPP0n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l33 sig_type=std_logic lab=g0n}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l34 sig_type=std_logic lab=park0b}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l35 sig_type=std_logic lab=tapg}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 460 0 0 {name=MPS0n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l37 sig_type=std_logic lab=taps}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l38 sig_type=std_logic lab=park0}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l39 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l40 sig_type=std_logic lab=vss}
T {bank 1, 30 units, p side} -120 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MC1p
l=4.5u
w=135u
ng=30
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} -20 660 0 0 {name=l42 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 20 690 0 0 {name=l43 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 20 660 0 0 {name=l44 sig_type=std_logic lab=vss}
T {30 units, 2.67 pF, weight 2 of integrator 2} -40 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=MJP1p
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 630 0 0 {name=l45 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 340 660 0 0 {name=l46 sig_type=std_logic lab=join1b}
C {devices/lab_pin.sym} 380 690 0 0 {name=l47 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 660 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {20 um, 2.7 pF in under 4 ns down to 1.7 V} 320 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=MJS1p
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 630 0 0 {name=l49 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 700 660 0 0 {name=l50 sig_type=std_logic lab=join1}
C {devices/lab_pin.sym} 740 690 0 0 {name=l51 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 740 660 0 0 {name=l52 sig_type=std_logic lab=vss}
T {10 um, about 70 ohm for 20 um at 0.5 V} 680 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 660 0 0 {name=MPP1p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l53 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l54 sig_type=std_logic lab=park1b}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l55 sig_type=std_logic lab=tapg}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {parked on the 2/3 tap, 37 kohm behind it} 1040 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 660 0 0 {name=MPS1p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l57 sig_type=std_logic lab=taps}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l58 sig_type=std_logic lab=park1}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l59 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 1460 660 0 0 {name=l60 sig_type=std_logic lab=vss}
T {parked on the 0.152 tap, 21 kohm behind it} 1400 715 0 0 0.2 0.2 {}
T {bank 1, 30 units, n side} -120 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 860 0 0 {name=MC1n
l=4.5u
w=135u
ng=30
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 0 0 {name=l61 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} -20 860 0 0 {name=l62 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 20 890 0 0 {name=l63 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 20 860 0 0 {name=l64 sig_type=std_logic lab=vss}
T {30 units, 2.67 pF, weight 2 of integrator 2} -40 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 860 0 0 {name=MJP1n
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 830 0 0 {name=l65 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 340 860 0 0 {name=l66 sig_type=std_logic lab=join1b}
C {devices/lab_pin.sym} 380 890 0 0 {name=l67 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 860 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 860 0 0 {name=MJS1n
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 830 0 0 {name=l69 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 700 860 0 0 {name=l70 sig_type=std_logic lab=join1}
C {devices/lab_pin.sym} 740 890 0 0 {name=l71 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 740 860 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 860 0 0 {name=MPP1n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l73 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l74 sig_type=std_logic lab=park1b}
C {devices/lab_pin.sym} 1100 890 0 0 {name=l75 sig_type=std_logic lab=tapg}
C {devices/lab_pin.sym} 1100 860 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 860 0 0 {name=MPS1n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l77 sig_type=std_logic lab=taps}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l78 sig_type=std_logic lab=park1}
C {devices/lab_pin.sym} 1460 890 0 0 {name=l79 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1460 860 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire loads} -120 920 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1060 0 0 {name=CG0p model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l81 sig_type=std_logic lab=g0p}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire load estimate} -40 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1060 0 0 {name=CB0p model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 360 1030 0 0 {name=l83 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 360 1090 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire load estimate} 320 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1060 0 0 {name=CG0n model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l85 sig_type=std_logic lab=g0n}
C {devices/lab_pin.sym} 720 1090 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire load estimate} 680 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1060 0 0 {name=CB0n model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l87 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1080 1090 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire load estimate} 1040 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1060 0 0 {name=CG1p model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l89 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 1440 1090 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire load estimate} 1400 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1060 0 0 {name=CB1p model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l91 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 1800 1090 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wire load estimate} 1760 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 1060 0 0 {name=CG1n model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 2160 1030 0 0 {name=l93 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 2160 1090 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire load estimate} 2120 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1060 0 0 {name=CB1n model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l95 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 2520 1090 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire load estimate} 2480 1115 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=fbp}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=fbn}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=sump}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=sumn}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=outp}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=outn}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vcmo}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=vcmi}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=p1}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=p1b}
C {devices/iopin.sym} -400 -120 0 0 {name=p15 lab=p1d}
C {devices/iopin.sym} -400 -100 0 0 {name=p16 lab=p1db}
C {devices/iopin.sym} -400 -80 0 0 {name=p17 lab=p2}
C {devices/iopin.sym} -400 -60 0 0 {name=p18 lab=p2b}
C {devices/iopin.sym} -400 -40 0 0 {name=p19 lab=p2d}
C {devices/iopin.sym} -400 -20 0 0 {name=p20 lab=p2db}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 60 0 0 {name=MCFp
l=4.5u
w=175.5u
ng=39
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l1 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l3 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {integrating: 39 units, 3.47 pF, scaled for range} 1345 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=MSinp
l=4.5u
w=31.5u
ng=7
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=binp}
C {devices/lab_pin.sym} 680 60 0 0 {name=l6 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 720 90 0 0 {name=l7 sig_type=std_logic lab=binp}
C {devices/lab_pin.sym} 720 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input branch: 7 units, a1 = 7/39} 745 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MTinpn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {sample tg: 2/0.45, ron under 2 kohm} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MTinpp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l13 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 20 130 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MRinpn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MRinpp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 0 {name=l21 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l22 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 320 130 0 0 {name=l23 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 320 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MBinp1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 sig_type=std_logic lab=binp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {bottom plate: 1/0.45, 2.8 V of drive} 1045 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MBinp2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l29 sig_type=std_logic lab=binp}
C {devices/lab_pin.sym} 980 100 0 0 {name=l30 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l31 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 460 0 0 {name=MSfbp
l=4.5u
w=31.5u
ng=7
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 430 0 0 {name=l35 sig_type=std_logic lab=bfbp}
C {devices/lab_pin.sym} 680 460 0 0 {name=l36 sig_type=std_logic lab=gfbp}
C {devices/lab_pin.sym} 720 490 0 0 {name=l37 sig_type=std_logic lab=bfbp}
C {devices/lab_pin.sym} 720 460 0 0 {name=l38 sig_type=std_logic lab=vss}
T {output feedback: 7 units, a2 = 7/39} 745 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MTfbpn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l39 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l40 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 20 430 0 0 {name=l41 sig_type=std_logic lab=gfbp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MTfbpp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l43 sig_type=std_logic lab=gfbp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l44 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 20 530 0 0 {name=l45 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 20 500 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MRfbpn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 0 {name=l47 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 280 400 0 0 {name=l48 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 320 430 0 0 {name=l49 sig_type=std_logic lab=gfbp}
C {devices/lab_pin.sym} 320 400 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MRfbpp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 0 {name=l51 sig_type=std_logic lab=gfbp}
C {devices/lab_pin.sym} 280 500 0 0 {name=l52 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 320 530 0 0 {name=l53 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 320 500 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MBfbp1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l55 sig_type=std_logic lab=bfbp}
C {devices/lab_pin.sym} 980 400 0 0 {name=l56 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l57 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MBfbp2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l59 sig_type=std_logic lab=bfbp}
C {devices/lab_pin.sym} 980 500 0 0 {name=l60 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l61 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MDp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l65 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 980 800 0 0 {name=l66 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l67 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {dummy on p2b: half of each p2 switch} 1045 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 960 0 0 {name=MCFn
l=4.5u
w=175.5u
ng=39
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l73 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l74 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l75 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 960 0 0 {name=MSinn
l=4.5u
w=31.5u
ng=7
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 930 0 0 {name=l77 sig_type=std_logic lab=binn}
C {devices/lab_pin.sym} 680 960 0 0 {name=l78 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 720 990 0 0 {name=l79 sig_type=std_logic lab=binn}
C {devices/lab_pin.sym} 720 960 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MTinnn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 0 {name=l81 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -20 900 0 0 {name=l82 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 20 930 0 0 {name=l83 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 20 900 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MTinnp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l85 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l86 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l87 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MRinnn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 870 0 0 {name=l89 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 280 900 0 0 {name=l90 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 320 930 0 0 {name=l91 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 320 900 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MRinnp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 0 0 {name=l93 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l94 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l95 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MBinn1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l97 sig_type=std_logic lab=binn}
C {devices/lab_pin.sym} 980 900 0 0 {name=l98 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l99 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MBinn2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l101 sig_type=std_logic lab=binn}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l102 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l103 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1360 0 0 {name=MSfbn
l=4.5u
w=31.5u
ng=7
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l107 sig_type=std_logic lab=bfbn}
C {devices/lab_pin.sym} 680 1360 0 0 {name=l108 sig_type=std_logic lab=gfbn}
C {devices/lab_pin.sym} 720 1390 0 0 {name=l109 sig_type=std_logic lab=bfbn}
C {devices/lab_pin.sym} 720 1360 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MTfbnn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l111 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l112 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l113 sig_type=std_logic lab=gfbn}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MTfbnp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l115 sig_type=std_logic lab=gfbn}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l116 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l117 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MRfbnn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l119 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l120 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l121 sig_type=std_logic lab=gfbn}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=MRfbnp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l123 sig_type=std_logic lab=gfbn}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l124 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l125 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MBfbn1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l127 sig_type=std_logic lab=bfbn}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l128 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l129 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MBfbn2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l131 sig_type=std_logic lab=bfbn}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l132 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l133 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1700 0 0 {name=MDn
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=l137 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l138 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l139 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l140 sig_type=std_logic lab=vss}

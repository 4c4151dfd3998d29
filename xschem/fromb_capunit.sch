v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit gate capacitor: about 0.08 pF at 1.7 V of inversion bias} 60 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=4.5u
w=4.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=s}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=vss}

* two summing nodes, their gate-side nets and a few couplings, some written in the other order
.subckt fromb_int1_core vdd vss inp inn fbp fbn sump sumn outp outn vcmo vcmi p1 p1b p1d p1db p2 p2b p2d p2db
Xmerged_sump_outp sump outp sump vss sg13_hv_nmos ad=59.67p pd=377.52u as=59.67p ps=377.52u w=175.5u
+ l=4.5u ng=39
Xmerged_sumn_outn sumn outn sumn vss sg13_hv_nmos ad=59.67p pd=377.52u as=59.67p ps=377.52u w=175.5u l=4.5u ng=39
X1 ginp p1d inp vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
X2 ginn p1d inn vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
X3 gfbp p1d fbn vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
X4 gfbn p1d fbp vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
C0 outp sump 21f
C1 sumn outn 2.1e-14
C2 sump outn 0.4f
C3 outn sump 0.25f
C4 ginn sump 1.2f
C5 sumn outp 0.3f
C6 sump sumn 0.9f $ **FLOATING
C7 sump vss 160f
C8 ginp binp 3.9f
.ends

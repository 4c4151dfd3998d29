* three units of one capacitor, two of another, a shorted dummy, a switch and wiring
.subckt pair vss top bot out sum clk
X0 bot top bot vss sg13_hv_nmos ad=1.53p pd=9.68u as=4.59p ps=29.04u w=4.5u l=4.5u
X1 bot top bot vss sg13_hv_nmos ad=1.53p pd=9.68u as=0 ps=0 w=4.5u l=4.5u
X2 vss vss vss vss sg13_hv_nmos ad=1.53p pd=9.68u as=0 ps=0 w=4.5u l=4.5u
X3 sum out sum vss sg13_hv_nmos ad=1.53p pd=9.68u as=1.53p ps=9.68u w=4.5u l=4.5u
X4 bot top bot vss sg13_hv_nmos ad=1.53p pd=9.68u
+ as=0 ps=0 w=4.5u l=4.5u
X5 sum clk bot vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X6 sum out sum vss sg13_hv_nmos ad=1.53p pd=9.68u as=0 ps=0 w=4.5u l=4.5u
C0 top bot 2.5f
C1 sum vss 1.2e-14
C2 out sum 0.4f
.ends

* delta-sigma input load: 0.5 pF of MOS gate a side, sampled in p1 and reset to the output common mode in p2
* its phases are the filter's own clock lines, as the converter shares the filter's clock

.subckt dsload vdd vss outp outn phs phsb phr phrb
vcm cm vss {vdd*2/3}
vbot bot vss 0.5
xsidep outp gp phs phsb phr phrb cm bot vdd vss dsside
xsiden outn gn phs phsb phr phrb cm bot vdd vss dsside
.ends dsload

.subckt dsside out g phs phsb phr phrb cm bot vdd vss
xsn out phs g vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsp out phsb g vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xrn cm phr g vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrp cm phrb g vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcap bot g bot vss sg13_hv_nmos w=25.5u l=4.5u ng=6 m=1
xwire out vss cparasitic c=100f
.ends dsside

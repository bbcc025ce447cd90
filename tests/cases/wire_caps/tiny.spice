* tiny extracted cell for wire_caps.py
.subckt tiny inp outp outn vdd vss
X0 outp inp vss vss sg13_hv_nmos w=1u l=1u
Cw0 outp vss 2f
Cw1 outn vss 1.5e-15
Cw2 outp vdd 0.5f
Cw3 outp outn 1f
Cw4 inp outp 0.25f
C5 outn 0 0.25f
.ends tiny

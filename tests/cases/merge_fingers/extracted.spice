* A made-up cell in the form of signoff extract: two fingers of one PMOS,
* the second drawn with drain and source swapped, a dummy, a lone NMOS, two
* NMOS of another length on the same nets, and a wire capacitor.
.subckt pair a b g vdd vss
X0 vdd g a vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 a g vdd vdd sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X3 b g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
X4 b g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=2u pre_layout=0
Cw0 a b 1.5e-15
.ends

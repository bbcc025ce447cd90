v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
cmfb.sch   Common-mode feedback of one integrating node
-----------------------------------------------------------------------} 0 -250 0 0 0.4 0.4 {}
T {Sense followers} 80 -20 0 0 0.3 0.3 {}
T {Error amplifier} 700 -20 0 0 0.3 0.3 {}
T {The rppd sense pair loads the followers, not the integrating node,
so the node sees only two small PMOS gates at 2 MHz.} 80 760 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=outp}
C {ipin.sym} 0 30 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 60 0 0 {name=p3 lab=vcm}
C {opin.sym} 0 90 0 0 {name=p4 lab=cmc}
C {ipin.sym} 0 120 0 0 {name=p9 lab=ready}
C {ipin.sym} 0 150 0 0 {name=p5 lab=vbn}
C {ipin.sym} 0 180 0 0 {name=p6 lab=vbp}
C {iopin.sym} 0 210 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p8 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MIa l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=fa}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {vbp unit} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 250 0 0 {name=MFa l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l5 lab=fa}
C {lab_pin.sym} 80 250 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 120 280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 250 0 1 {name=l8 lab=fa}
T {small gate on the node} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MIb l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=fb}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MFb l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l13 lab=fb}
C {lab_pin.sym} 280 250 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 320 280 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l16 lab=fb}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MIr l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=sr}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=MFr l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l21 lab=sr}
C {lab_pin.sym} 480 250 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 520 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=sr}
T {replica shift of vcm} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Ra w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l25 lab=fa}
C {lab_pin.sym} 200 430 0 1 {name=l26 lab=sc}
T {100 kohm, 25 uA/V on followers} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=Rb w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l27 lab=fb}
C {lab_pin.sym} 400 430 0 1 {name=l28 lab=sc}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MPa l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=da}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=da}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MPb l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l34 lab=db}
C {lab_pin.sym} 920 130 0 1 {name=l35 lab=db}
C {lab_pin.sym} 920 100 0 1 {name=l36 lab=vdd}
T {balancing diode} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MEa l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l37 lab=da}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=sc}
C {lab_pin.sym} 720 330 0 1 {name=l39 lab=te}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MEb l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l41 lab=db}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=sr}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=te}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 450 0 0 {name=MTe l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l45 lab=te}
C {lab_pin.sym} 780 450 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 820 480 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=l48 lab=vss}
T {2 vbn units} 850 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MPo l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l50 lab=da}
C {lab_pin.sym} 1120 130 0 1 {name=l51 lab=cmc}
C {lab_pin.sym} 1120 100 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MNo l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l53 lab=cmc}
C {lab_pin.sym} 1080 300 0 0 {name=l54 lab=cmc}
C {lab_pin.sym} 1120 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l56 lab=vss}
T {vbn unit, cmc near vbn at balance} 1150 290 0 0 0.2 0.2 {}

T {Node equaliser} 1280 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 1280 600 0 0 {name=l62 lab=ready}
C {lab_pin.sym} 1320 630 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 1320 600 0 1 {name=l64 lab=vdd}
T {shorts the node until ready, 10 ns} 1350 590 0 0 0.2 0.2 {}
T {A cross-coupled quad's current falls back beyond its input range, so a
node that starts far off balance can latch. The node is held balanced
until the bias has settled.} 1280 680 0 0 0.25 0.25 {}

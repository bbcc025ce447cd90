v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
clamp.sch   Differential clamp of one integrating node
-----------------------------------------------------------------------} 0 -250 0 0 0.4 0.4 {}
T {Positive side} 80 -20 0 0 0.3 0.3 {}
T {Negative side} 680 -20 0 0 0.3 0.3 {}
T {MDp sits on np with its gate one rppd drop above its drain, so gp is
np + VGS(MDp) - 2.5 uA x Rp. MCp, at the same current density, turns on
once np is that drop above nn, near 0.35 V, and its threshold follows
the replica over process and temperature. It passes 5 to 30 nA at 0.2 V
across the node and 48 to 160 uA at 0.6 V over the corners. Each level
shift sources 2.5 uA into its node, and a vbn unit takes it back out,
because a master node with one cell cannot sink it and its common mode
rises.} 80 820 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=np}
C {ipin.sym} 0 30 0 0 {name=p2 lab=nn}
C {ipin.sym} 0 60 0 0 {name=p6 lab=vbn}
C {ipin.sym} 0 90 0 0 {name=p3 lab=vbp}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 150 0 0 {name=p5 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MBp l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=hp}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {vbp unit, 2.5 uA} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 250 0 0 {name=Rp w=0.5e-6 l=340e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 220 0 1 {name=l5 lab=hp}
C {lab_pin.sym} 120 280 0 1 {name=l6 lab=gp}
T {about 180 kohm, sets the onset} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MDp l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l7 lab=gp}
C {lab_pin.sym} 80 400 0 0 {name=l8 lab=hp}
C {lab_pin.sym} 120 430 0 1 {name=l9 lab=np}
C {lab_pin.sym} 120 400 0 1 {name=l10 lab=vss}
T {replica, half of MCp} 150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 550 0 0 {name=MCp l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 520 0 1 {name=l11 lab=np}
C {lab_pin.sym} 80 550 0 0 {name=l12 lab=gp}
C {lab_pin.sym} 120 580 0 1 {name=l13 lab=nn}
C {lab_pin.sym} 120 550 0 1 {name=l14 lab=vss}
T {short and narrow, little node load} 150 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MSp l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l37 lab=np}
C {lab_pin.sym} 80 700 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 120 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 700 0 1 {name=l40 lab=vss}
T {vbn unit, returns the level shift current} 150 690 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MBn l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 720 130 0 1 {name=l17 lab=hn}
C {lab_pin.sym} 720 100 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/rppd.sym} 720 250 0 0 {name=Rn w=0.5e-6 l=340e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 220 0 1 {name=l19 lab=hn}
C {lab_pin.sym} 720 280 0 1 {name=l20 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MDn l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l21 lab=gn}
C {lab_pin.sym} 680 400 0 0 {name=l22 lab=hn}
C {lab_pin.sym} 720 430 0 1 {name=l23 lab=nn}
C {lab_pin.sym} 720 400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 550 0 0 {name=MCn l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l25 lab=nn}
C {lab_pin.sym} 680 550 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 720 580 0 1 {name=l27 lab=np}
C {lab_pin.sym} 720 550 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=MSn l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l41 lab=nn}
C {lab_pin.sym} 680 700 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 720 730 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=l44 lab=vss}

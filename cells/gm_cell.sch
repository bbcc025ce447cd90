v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
gm_cell.sch   Bias-offset cross-coupled transconductor cell
-----------------------------------------------------------------------} 0 -250 0 0 0.4 0.4 {}
T {V_B sources} 60 -20 0 0 0.3 0.3 {}
T {Bias-offset quad} 480 440 0 0 0.3 0.3 {}
T {Folded cascode output} 1120 60 0 0 0.3 0.3 {}
T {Cascode bias} 1480 60 0 0 0.3 0.3 {}
T {G = 2 K V_B in square law, with V_B the drop across the triode
PMOS. Each V_B source carries twice the tuning mirror current, about
12 uA at lock, so that the triode R and the quad gates give little
lead. The quad runs at a lower V_B than its threshold spread would
like, because the V_B source must stay in saturation at 3.0 V.} 60 900 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 30 0 0 {name=p2 lab=inn}
C {opin.sym} 0 60 0 0 {name=p3 lab=outp}
C {opin.sym} 0 90 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 120 0 0 {name=p5 lab=cmc}
C {ipin.sym} 0 150 0 0 {name=p6 lab=vtune}
C {ipin.sym} 0 180 0 0 {name=p7 lab=vbn}
C {ipin.sym} 0 210 0 0 {name=p8 lab=vbp}
C {iopin.sym} 0 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 270 0 0 {name=p10 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MBp l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vtune}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=xp}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {two tuning mirror units, area for matching} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 250 0 0 {name=MRp l=1.5u w=1.675u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 80 250 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 120 280 0 1 {name=l7 lab=yp}
C {lab_pin.sym} 120 250 0 1 {name=l8 lab=xp}
T {triode, V_B about 0.15 V, small for a short RC} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=MFp l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l9 lab=yp}
C {lab_pin.sym} 80 400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 120 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l12 lab=yp}
T {level shift, body tied, wide for headroom} 150 390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MBn l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=vtune}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MRn l=1.5u w=1.675u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l17 lab=xn}
C {lab_pin.sym} 280 250 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 320 280 0 1 {name=l19 lab=yn}
C {lab_pin.sym} 320 250 0 1 {name=l20 lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MFn l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=yn}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=yn}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=M1 l=3.3u w=4.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l25 lab=f1}
C {lab_pin.sym} 480 600 0 0 {name=l26 lab=xp}
C {lab_pin.sym} 520 630 0 1 {name=l27 lab=t}
C {lab_pin.sym} 520 600 0 1 {name=l28 lab=vss}
T {four equal, area up to the V_B source pole} 480 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 600 0 0 {name=M4 l=3.3u w=4.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 570 0 1 {name=l29 lab=f1}
C {lab_pin.sym} 630 600 0 0 {name=l30 lab=yn}
C {lab_pin.sym} 670 630 0 1 {name=l31 lab=t}
C {lab_pin.sym} 670 600 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M2 l=3.3u w=4.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l33 lab=f2}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 820 630 0 1 {name=l35 lab=t}
C {lab_pin.sym} 820 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 600 0 0 {name=M3 l=3.3u w=4.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 570 0 1 {name=l37 lab=f2}
C {lab_pin.sym} 930 600 0 0 {name=l38 lab=yp}
C {lab_pin.sym} 970 630 0 1 {name=l39 lab=t}
C {lab_pin.sym} 970 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 780 0 0 {name=MT l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l41 lab=t}
C {lab_pin.sym} 680 780 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 720 810 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 780 0 1 {name=l44 lab=vss}
T {tail, 8 vbn units, 20 uA} 750 770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MP1 l=2u w=56u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 520 330 0 1 {name=l47 lab=f1}
C {lab_pin.sym} 520 300 0 1 {name=l48 lab=vdd}
T {7 vbp units, L as the unit} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 300 0 0 {name=MP2 l=2u w=56u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 930 300 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 970 330 0 1 {name=l51 lab=f2}
C {lab_pin.sym} 970 300 0 1 {name=l52 lab=vdd}

C {sg13g2_pr/sg13_hv_pmos.sym} 1150 200 0 0 {name=MC1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 170 0 1 {name=l53 lab=f1}
C {lab_pin.sym} 1130 200 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 1170 230 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 1170 200 0 1 {name=l56 lab=vdd}
T {short L, pole above 600 MHz} 1200 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MC2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l57 lab=f2}
C {lab_pin.sym} 1280 200 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 1320 230 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 1320 200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 400 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 370 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1130 400 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 1170 430 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 1170 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 1320 430 0 1 {name=l67 lab=s2}
C {lab_pin.sym} 1320 400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 550 0 0 {name=MS1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 520 0 1 {name=l69 lab=s1}
C {lab_pin.sym} 1130 550 0 0 {name=l70 lab=cmc}
C {lab_pin.sym} 1170 580 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1170 550 0 1 {name=l72 lab=vss}
T {CM control share} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 550 0 0 {name=MS2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 1280 550 0 0 {name=l74 lab=cmc}
C {lab_pin.sym} 1320 580 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1320 550 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 700 0 0 {name=MS1f l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 670 0 1 {name=l77 lab=s1}
C {lab_pin.sym} 1130 700 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1170 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1170 700 0 1 {name=l80 lab=vss}
T {fixed share, 2 vbn units} 1200 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=MS2f l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l81 lab=s2}
C {lab_pin.sym} 1280 700 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1320 730 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l84 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MB3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1520 230 0 1 {name=l87 lab=vcn}
C {lab_pin.sym} 1520 200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 350 0 0 {name=MD3 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=l89 lab=vcn}
C {lab_pin.sym} 1480 350 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1520 380 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=l92 lab=vss}
T {weak diode, sets s1 near 0.6 V} 1550 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 350 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 320 0 1 {name=l93 lab=vcp}
C {lab_pin.sym} 1630 350 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1670 380 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1670 350 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 200 0 0 {name=MD4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1630 200 0 0 {name=l98 lab=vcp}
C {lab_pin.sym} 1670 230 0 1 {name=l99 lab=vcp}
C {lab_pin.sym} 1670 200 0 1 {name=l100 lab=vdd}
T {weak diode, f1 near vdd - 0.5 V} 1700 190 0 0 0.2 0.2 {}

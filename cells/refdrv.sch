v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
refdrv.sch   Clock gate, LO drivers, reference and clock flag
-----------------------------------------------------------------------} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk_ref}
C {ipin.sym} 0 40 0 0 {name=p2 lab=pd_b}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} 0 160 0 0 {name=p5 lab=vbp}
C {opin.sym} 0 200 0 0 {name=p6 lab=lo}
C {opin.sym} 0 240 0 0 {name=p7 lab=lo_b}
C {opin.sym} 0 280 0 0 {name=p8 lab=refp}
C {opin.sym} 0 320 0 0 {name=p9 lab=refn}
C {opin.sym} 0 360 0 0 {name=p10 lab=clk_ok}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 440 0 0 {name=p12 lab=vss}
T {Gated clock input} 300 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=clk_n}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=clk_ref}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
T {small input load} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 30 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=pd_b}
C {lab_pin.sym} 680 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vdd}
T {small input load} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=M3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 lab=clk_n}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=clk_ref}
C {lab_pin.sym} 940 30 0 1 {name=l11 lab=gate_mid}
C {lab_pin.sym} 940 0 0 1 {name=l12 lab=vss}
T {small input load} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=gate_mid}
C {lab_pin.sym} 1160 0 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 1200 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l16 lab=vss}
T {small input load} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=clk}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=clk_n}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {rail gate} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l21 lab=clk}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=clk_n}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
T {rail gate} 1640 50 0 0 0.2 0.2 {}
T {Overlap latch} 300 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l25 lab=phase_p}
C {lab_pin.sym} 380 260 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 260 0 1 {name=l28 lab=vdd}
T {one gate of overlap} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 260 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 290 0 1 {name=l29 lab=phase_p}
C {lab_pin.sym} 640 260 0 0 {name=l30 lab=phase_q}
C {lab_pin.sym} 680 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 680 260 0 1 {name=l32 lab=vdd}
T {one gate of overlap} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 260 0 0 {name=M9 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l33 lab=phase_p}
C {lab_pin.sym} 900 260 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 940 290 0 1 {name=l35 lab=latch_p}
C {lab_pin.sym} 940 260 0 1 {name=l36 lab=vss}
T {one gate of overlap} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 260 0 0 {name=M10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=l37 lab=latch_p}
C {lab_pin.sym} 1160 260 0 0 {name=l38 lab=phase_q}
C {lab_pin.sym} 1200 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1200 260 0 1 {name=l40 lab=vss}
T {one gate of overlap} 1120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l41 lab=phase_q}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=clk_n}
C {lab_pin.sym} 1460 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=vdd}
T {one gate of overlap} 1380 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 260 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 290 0 1 {name=l45 lab=phase_q}
C {lab_pin.sym} 1680 260 0 0 {name=l46 lab=phase_p}
C {lab_pin.sym} 1720 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 260 0 1 {name=l48 lab=vdd}
T {one gate of overlap} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 260 0 0 {name=M13 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 230 0 1 {name=l49 lab=phase_q}
C {lab_pin.sym} 1940 260 0 0 {name=l50 lab=clk_n}
C {lab_pin.sym} 1980 290 0 1 {name=l51 lab=latch_q}
C {lab_pin.sym} 1980 260 0 1 {name=l52 lab=vss}
T {one gate of overlap} 1900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 260 0 0 {name=M14 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 230 0 1 {name=l53 lab=latch_q}
C {lab_pin.sym} 2200 260 0 0 {name=l54 lab=phase_p}
C {lab_pin.sym} 2240 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2240 260 0 1 {name=l56 lab=vss}
T {one gate of overlap} 2160 310 0 0 0.2 0.2 {}
T {LO buffers} 300 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=M15 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l57 lab=lo_b_n}
C {lab_pin.sym} 380 520 0 0 {name=l58 lab=phase_p}
C {lab_pin.sym} 420 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 520 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 550 0 1 {name=l61 lab=lo_b_n}
C {lab_pin.sym} 640 520 0 0 {name=l62 lab=phase_p}
C {lab_pin.sym} 680 490 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 680 520 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 520 0 0 {name=M17 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 490 0 1 {name=l65 lab=lo_b}
C {lab_pin.sym} 900 520 0 0 {name=l66 lab=lo_b_n}
C {lab_pin.sym} 940 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 940 520 0 1 {name=l68 lab=vss}
T {quad and pump load} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 520 0 0 {name=M18 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 550 0 1 {name=l69 lab=lo_b}
C {lab_pin.sym} 1160 520 0 0 {name=l70 lab=lo_b_n}
C {lab_pin.sym} 1200 490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1200 520 0 1 {name=l72 lab=vdd}
T {quad and pump load} 1120 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 520 0 0 {name=M19 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l73 lab=lo_n}
C {lab_pin.sym} 1420 520 0 0 {name=l74 lab=phase_q}
C {lab_pin.sym} 1460 550 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 520 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l77 lab=lo_n}
C {lab_pin.sym} 1680 520 0 0 {name=l78 lab=phase_q}
C {lab_pin.sym} 1720 490 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1720 520 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 520 0 0 {name=M21 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 490 0 1 {name=l81 lab=lo}
C {lab_pin.sym} 1940 520 0 0 {name=l82 lab=lo_n}
C {lab_pin.sym} 1980 550 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1980 520 0 1 {name=l84 lab=vss}
T {quad and pump load} 1900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 520 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 550 0 1 {name=l85 lab=lo}
C {lab_pin.sym} 2200 520 0 0 {name=l86 lab=lo_n}
C {lab_pin.sym} 2240 490 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2240 520 0 1 {name=l88 lab=vdd}
T {quad and pump load} 2160 570 0 0 0.2 0.2 {}
T {Reference steering} 300 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 780 0 0 {name=M23 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l89 lab=refp}
C {lab_pin.sym} 380 780 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 420 750 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 420 780 0 1 {name=l92 lab=vdd}
T {two bias units} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 780 0 0 {name=M24 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 810 0 1 {name=l93 lab=refn}
C {lab_pin.sym} 640 780 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 680 750 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 680 780 0 1 {name=l96 lab=vdd}
T {two bias units} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 780 0 0 {name=M25 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 750 0 1 {name=l97 lab=refn}
C {lab_pin.sym} 900 780 0 0 {name=l98 lab=lo}
C {lab_pin.sym} 940 810 0 1 {name=l99 lab=steer}
C {lab_pin.sym} 940 780 0 1 {name=l100 lab=vss}
T {rail gate} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 780 0 0 {name=M26 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l101 lab=refp}
C {lab_pin.sym} 1160 780 0 0 {name=l102 lab=lo_b}
C {lab_pin.sym} 1200 810 0 1 {name=l103 lab=steer}
C {lab_pin.sym} 1200 780 0 1 {name=l104 lab=vss}
T {rail gate} 1120 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 780 0 0 {name=M46 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l105 lab=refn}
C {lab_pin.sym} 1420 780 0 0 {name=l106 lab=lo_b}
C {lab_pin.sym} 1460 810 0 1 {name=l107 lab=refn}
C {lab_pin.sym} 1460 780 0 1 {name=l108 lab=vss}
T {half-size dummy} 1380 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 780 0 0 {name=M47 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l109 lab=refp}
C {lab_pin.sym} 1680 780 0 0 {name=l110 lab=lo}
C {lab_pin.sym} 1720 810 0 1 {name=l111 lab=refp}
C {lab_pin.sym} 1720 780 0 1 {name=l112 lab=vss}
T {half-size dummy} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 780 0 0 {name=M27 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 750 0 1 {name=l113 lab=steer}
C {lab_pin.sym} 1940 780 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1980 810 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1980 780 0 1 {name=l116 lab=vss}
T {four bias units} 1900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 780 0 0 {name=R1 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 750 0 1 {name=l117 lab=refp}
C {lab_pin.sym} 2220 810 0 1 {name=l118 lab=ref_mid}
T {15k, sets amplitude} 2160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 780 0 0 {name=R2 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 750 0 1 {name=l119 lab=refn}
C {lab_pin.sym} 2480 810 0 1 {name=l120 lab=ref_mid}
T {15k, sets amplitude} 2420 830 0 0 0.2 0.2 {}
T {Common-mode buffer} 300 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=M28 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l121 lab=buffer_d}
C {lab_pin.sym} 380 1040 0 0 {name=l122 lab=vcm}
C {lab_pin.sym} 420 1070 0 1 {name=l123 lab=buffer_tail}
C {lab_pin.sym} 420 1040 0 1 {name=l124 lab=vss}
T {weak inversion, low Rout} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1040 0 0 {name=M29 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1010 0 1 {name=l125 lab=ref_mid}
C {lab_pin.sym} 640 1040 0 0 {name=l126 lab=ref_mid}
C {lab_pin.sym} 680 1070 0 1 {name=l127 lab=buffer_tail}
C {lab_pin.sym} 680 1040 0 1 {name=l128 lab=vss}
T {weak inversion, low Rout} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1040 0 0 {name=M30 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1070 0 1 {name=l129 lab=buffer_d}
C {lab_pin.sym} 900 1040 0 0 {name=l130 lab=buffer_d}
C {lab_pin.sym} 940 1010 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 940 1040 0 1 {name=l132 lab=vdd}
T {offset area} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 1040 0 0 {name=M31 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l133 lab=ref_mid}
C {lab_pin.sym} 1160 1040 0 0 {name=l134 lab=buffer_d}
C {lab_pin.sym} 1200 1010 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1200 1040 0 1 {name=l136 lab=vdd}
T {offset area} 1120 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1040 0 0 {name=M32 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l137 lab=buffer_tail}
C {lab_pin.sym} 1420 1040 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 1460 1070 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1460 1040 0 1 {name=l140 lab=vss}
T {bias unit copies} 1380 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1040 0 0 {name=C1 w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l141 lab=ref_mid}
C {lab_pin.sym} 1700 1070 0 1 {name=l142 lab=vss}
T {holds ref_mid at edges} 1640 1090 0 0 0.2 0.2 {}
T {Clock pumps} 300 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l143 lab=pump_a}
C {lab_pin.sym} 380 1300 0 0 {name=l144 lab=lo_b}
C {lab_pin.sym} 420 1270 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 420 1300 0 1 {name=l146 lab=vdd}
T {rail gate} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1300 0 0 {name=M34 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1330 0 1 {name=l147 lab=hold}
C {lab_pin.sym} 640 1300 0 0 {name=l148 lab=lo}
C {lab_pin.sym} 680 1270 0 1 {name=l149 lab=pump_a}
C {lab_pin.sym} 680 1300 0 1 {name=l150 lab=vdd}
T {rail gate} 600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1300 0 0 {name=M35 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1330 0 1 {name=l151 lab=pump_b}
C {lab_pin.sym} 900 1300 0 0 {name=l152 lab=lo}
C {lab_pin.sym} 940 1270 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 940 1300 0 1 {name=l154 lab=vdd}
T {rail gate} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 1300 0 0 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1330 0 1 {name=l155 lab=hold}
C {lab_pin.sym} 1160 1300 0 0 {name=l156 lab=lo_b}
C {lab_pin.sym} 1200 1270 0 1 {name=l157 lab=pump_b}
C {lab_pin.sym} 1200 1300 0 1 {name=l158 lab=vdd}
T {rail gate} 1120 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1300 0 0 {name=C2 w=11.5e-6 l=11.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 1 {name=l159 lab=pump_a}
C {lab_pin.sym} 1440 1330 0 1 {name=l160 lab=vss}
T {0.2 pF} 1380 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1300 0 0 {name=C3 w=11.5e-6 l=11.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l161 lab=pump_b}
C {lab_pin.sym} 1700 1330 0 1 {name=l162 lab=vss}
T {0.2 pF} 1640 1350 0 0 0.2 0.2 {}
T {Hold node and reset} 300 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 1560 0 0 {name=C4 w=16.3e-6 l=16.3e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 400 1530 0 1 {name=l163 lab=hold}
C {lab_pin.sym} 400 1590 0 1 {name=l164 lab=vss}
T {0.4 pF} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1560 0 0 {name=M37 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1530 0 1 {name=l165 lab=hold}
C {lab_pin.sym} 640 1560 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 680 1590 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 680 1560 0 1 {name=l168 lab=vss}
T {quarter unit, sets timeout} 600 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1560 0 0 {name=M38 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1530 0 1 {name=l169 lab=hold}
C {lab_pin.sym} 900 1560 0 0 {name=l170 lab=pd}
C {lab_pin.sym} 940 1590 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 940 1560 0 1 {name=l172 lab=vss}
T {reset in power-down} 860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1560 0 0 {name=M40 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 1 {name=l173 lab=pd}
C {lab_pin.sym} 1160 1560 0 0 {name=l174 lab=pd_b}
C {lab_pin.sym} 1200 1590 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1200 1560 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1560 0 0 {name=M39 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 1 {name=l177 lab=pd}
C {lab_pin.sym} 1420 1560 0 0 {name=l178 lab=pd_b}
C {lab_pin.sym} 1460 1530 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1460 1560 0 1 {name=l180 lab=vdd}
T {Clock detector} 300 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1820 0 0 {name=M41 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l181 lab=ok_n}
C {lab_pin.sym} 380 1820 0 0 {name=l182 lab=hold}
C {lab_pin.sym} 420 1850 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 420 1820 0 1 {name=l184 lab=vss}
T {threshold near VT} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1820 0 0 {name=M42 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1850 0 1 {name=l185 lab=ok_n}
C {lab_pin.sym} 640 1820 0 0 {name=l186 lab=vbp}
C {lab_pin.sym} 680 1790 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 680 1820 0 1 {name=l188 lab=vdd}
T {sixteenth unit load} 600 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1820 0 0 {name=M43 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1850 0 1 {name=l189 lab=ok_n}
C {lab_pin.sym} 900 1820 0 0 {name=l190 lab=pd_b}
C {lab_pin.sym} 940 1790 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 940 1820 0 1 {name=l192 lab=vdd}
T {pull-up in power-down} 860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1820 0 0 {name=M44 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 1 {name=l193 lab=clk_ok}
C {lab_pin.sym} 1160 1820 0 0 {name=l194 lab=ok_n}
C {lab_pin.sym} 1200 1850 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1200 1820 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1820 0 0 {name=M45 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1850 0 1 {name=l197 lab=clk_ok}
C {lab_pin.sym} 1420 1820 0 0 {name=l198 lab=ok_n}
C {lab_pin.sym} 1460 1790 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1460 1820 0 1 {name=l200 lab=vdd}
T {Wire loads} 300 1990 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 2080 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 2050 0 1 {name=l201 lab=lo}
C {lab_pin.sym} 400 2110 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 2080 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=l203 lab=lo_b}
C {lab_pin.sym} 660 2110 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 2080 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 920 2050 0 1 {name=l205 lab=refp}
C {lab_pin.sym} 920 2110 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 2080 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1180 2050 0 1 {name=l207 lab=refn}
C {lab_pin.sym} 1180 2110 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2080 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 2050 0 1 {name=l209 lab=clk_n}
C {lab_pin.sym} 1440 2110 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 2080 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l211 lab=hold}
C {lab_pin.sym} 1700 2110 0 1 {name=l212 lab=vss}
T {The clock pin meets a NAND with pd_b first, so a running clock draws
no crowbar current in power-down. lo then sits low and lo_b high.} 2480 0 0 0 0.25 0.25 {}
T {The cross-coupled NANDs make lo and lo_b overlap high by one gate delay.
If both were low at once, the quad in phase_detect would hand the RF
charge of that gap to the wrong side and shift its zero.} 2480 120 0 0 0.25 0.25 {}
T {M46 and M47 cancel the gate charge that the steering switches push
into refn and refp at each edge.} 2480 240 0 0 0.25 0.25 {}
T {ref_mid carries only the mismatch between the PMOS sources and the tail.
The buffer pair runs in weak inversion to keep its output resistance low.} 2480 360 0 0 0.25 0.25 {}
T {Each lo half period dumps one pump capacitor into hold. A clock stopped
at either level leaves hold to the quarter-unit sink, and clk_ok falls
about 2 us later.} 2480 480 0 0 0.25 0.25 {}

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
C {ipin.sym} 0 60 0 0 {name=p14 lab=ready}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} 0 160 0 0 {name=p5 lab=vbp}
C {opin.sym} 0 200 0 0 {name=p6 lab=lo}
C {opin.sym} 0 240 0 0 {name=p7 lab=lo_b}
C {opin.sym} 0 280 0 0 {name=p8 lab=refp}
C {opin.sym} 0 320 0 0 {name=p9 lab=refn}
C {opin.sym} 0 360 0 0 {name=p10 lab=clk_ok}
C {opin.sym} 0 380 0 0 {name=p13 lab=stall}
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
C {sg13g2_pr/cap_cmim.sym} 1960 0 0 0 {name=C38 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 1 {name=l254 lab=clk_n}
C {lab_pin.sym} 1960 30 0 1 {name=l255 lab=vss}
T {20 fF, linear load} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2220 0 0 0 {name=C39 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l256 lab=clk}
C {lab_pin.sym} 2220 30 0 1 {name=l257 lab=vss}
T {20 fF, linear load} 2160 50 0 0 0.2 0.2 {}
T {Without C38 and C39, clk_n and clk carried almost only MOS gate charge,
and ngspice stopped with "timestep too small" as either left a rail.} 1900 80 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 660 520 0 0 {name=M16 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 550 0 1 {name=l61 lab=lo_b_n}
C {lab_pin.sym} 640 520 0 0 {name=l62 lab=phase_p}
C {lab_pin.sym} 680 490 0 1 {name=l63 lab=lo_b_n_mid}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 520 0 0 {name=M20 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l77 lab=lo_n}
C {lab_pin.sym} 1680 520 0 0 {name=l78 lab=phase_q}
C {lab_pin.sym} 1720 490 0 1 {name=l79 lab=lo_n_mid}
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
T {Missing-edge timer} 300 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2250 0 0 {name=M50 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2280 0 1 {name=l300 lab=ramp_a}
C {lab_pin.sym} 280 2250 0 0 {name=l301 lab=vbp}
C {lab_pin.sym} 320 2220 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 320 2250 0 1 {name=l303 lab=vdd}
T {quarter unit} 240 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2250 0 0 {name=M51 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2220 0 1 {name=l304 lab=ramp_a}
C {lab_pin.sym} 540 2250 0 0 {name=l305 lab=clk_n}
C {lab_pin.sym} 580 2280 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 580 2250 0 1 {name=l307 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 2250 0 0 {name=C11 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2220 0 1 {name=l308 lab=ramp_a}
C {lab_pin.sym} 820 2280 0 1 {name=l309 lab=vss}
T {1.0 pF} 890 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2250 0 0 {name=M52 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2280 0 1 {name=l310 lab=ramp_b}
C {lab_pin.sym} 1060 2250 0 0 {name=l311 lab=vbp}
C {lab_pin.sym} 1100 2220 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 1100 2250 0 1 {name=l313 lab=vdd}
T {quarter unit} 1020 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 2250 0 0 {name=M53 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2220 0 1 {name=l314 lab=ramp_b}
C {lab_pin.sym} 1320 2250 0 0 {name=l315 lab=clk}
C {lab_pin.sym} 1360 2280 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 1360 2250 0 1 {name=l317 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2250 0 0 {name=M54 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2220 0 1 {name=l318 lab=ramp_b}
C {lab_pin.sym} 1580 2250 0 0 {name=l319 lab=pd}
C {lab_pin.sym} 1620 2280 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 1620 2250 0 1 {name=l321 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1860 2250 0 0 {name=C12 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 2220 0 1 {name=l322 lab=ramp_b}
C {lab_pin.sym} 1860 2280 0 1 {name=l323 lab=vss}
T {1.0 pF} 1930 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 2250 0 0 {name=M55 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2280 0 1 {name=l324 lab=ramp_high}
C {lab_pin.sym} 2100 2250 0 0 {name=l325 lab=vbp}
C {lab_pin.sym} 2140 2220 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 2140 2250 0 1 {name=l327 lab=vdd}
T {three quarter units} 2060 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 2250 0 0 {name=M56 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2220 0 1 {name=l328 lab=ramp_high}
C {lab_pin.sym} 2360 2250 0 0 {name=l329 lab=clk_n}
C {lab_pin.sym} 2400 2280 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 2400 2250 0 1 {name=l331 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 2250 0 0 {name=C13 model=cap_cmim w=18.4e-6 l=18.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 2220 0 1 {name=l332 lab=ramp_high}
C {lab_pin.sym} 2640 2280 0 1 {name=l333 lab=vss}
T {0.5 pF, six times the slope} 2710 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2510 0 0 {name=M57 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2540 0 1 {name=l334 lab=ramp_low}
C {lab_pin.sym} 280 2510 0 0 {name=l335 lab=vbp}
C {lab_pin.sym} 320 2480 0 1 {name=l336 lab=vdd}
C {lab_pin.sym} 320 2510 0 1 {name=l337 lab=vdd}
T {three quarter units} 240 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2510 0 0 {name=M58 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2480 0 1 {name=l338 lab=ramp_low}
C {lab_pin.sym} 540 2510 0 0 {name=l339 lab=clk}
C {lab_pin.sym} 580 2540 0 1 {name=l340 lab=vss}
C {lab_pin.sym} 580 2510 0 1 {name=l341 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 2510 0 0 {name=M59 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2480 0 1 {name=l342 lab=ramp_low}
C {lab_pin.sym} 800 2510 0 0 {name=l343 lab=pd}
C {lab_pin.sym} 840 2540 0 1 {name=l344 lab=vss}
C {lab_pin.sym} 840 2510 0 1 {name=l345 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2510 0 0 {name=C14 model=cap_cmim w=18.4e-6 l=18.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2480 0 1 {name=l346 lab=ramp_low}
C {lab_pin.sym} 1080 2540 0 1 {name=l347 lab=vss}
T {0.5 pF, six times the slope} 1150 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 2510 0 0 {name=M60 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2540 0 1 {name=l348 lab=sense_a}
C {lab_pin.sym} 1320 2510 0 0 {name=l349 lab=vbp}
C {lab_pin.sym} 1360 2480 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 1360 2510 0 1 {name=l351 lab=vdd}
T {follower bias, half a unit} 1280 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2510 0 0 {name=M61 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2540 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 1580 2510 0 0 {name=l353 lab=ramp_a}
C {lab_pin.sym} 1620 2480 0 1 {name=l354 lab=sense_a}
C {lab_pin.sym} 1620 2510 0 1 {name=l355 lab=sense_a}
T {level shift} 1540 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 2510 0 0 {name=M62 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2540 0 1 {name=l356 lab=sense_b}
C {lab_pin.sym} 1840 2510 0 0 {name=l357 lab=vbp}
C {lab_pin.sym} 1880 2480 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 1880 2510 0 1 {name=l359 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 2510 0 0 {name=M63 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2540 0 1 {name=l360 lab=vss}
C {lab_pin.sym} 2100 2510 0 0 {name=l361 lab=ramp_b}
C {lab_pin.sym} 2140 2480 0 1 {name=l362 lab=sense_b}
C {lab_pin.sym} 2140 2510 0 1 {name=l363 lab=sense_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 2510 0 0 {name=M64 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2540 0 1 {name=l364 lab=sense_high}
C {lab_pin.sym} 2360 2510 0 0 {name=l365 lab=vbp}
C {lab_pin.sym} 2400 2480 0 1 {name=l366 lab=vdd}
C {lab_pin.sym} 2400 2510 0 1 {name=l367 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 2510 0 0 {name=M65 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 2540 0 1 {name=l368 lab=vss}
C {lab_pin.sym} 2620 2510 0 0 {name=l369 lab=ramp_high}
C {lab_pin.sym} 2660 2480 0 1 {name=l370 lab=sense_high}
C {lab_pin.sym} 2660 2510 0 1 {name=l371 lab=sense_high}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2770 0 0 {name=M66 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2800 0 1 {name=l372 lab=sense_low}
C {lab_pin.sym} 280 2770 0 0 {name=l373 lab=vbp}
C {lab_pin.sym} 320 2740 0 1 {name=l374 lab=vdd}
C {lab_pin.sym} 320 2770 0 1 {name=l375 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2770 0 0 {name=M67 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2800 0 1 {name=l376 lab=vss}
C {lab_pin.sym} 540 2770 0 0 {name=l377 lab=ramp_low}
C {lab_pin.sym} 580 2740 0 1 {name=l378 lab=sense_low}
C {lab_pin.sym} 580 2770 0 1 {name=l379 lab=sense_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 2770 0 0 {name=M68 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2740 0 1 {name=l380 lab=high_sample}
C {lab_pin.sym} 800 2770 0 0 {name=l381 lab=running}
C {lab_pin.sym} 840 2800 0 1 {name=l382 lab=sense_high}
C {lab_pin.sym} 840 2770 0 1 {name=l383 lab=vss}
T {opens while stalled} 760 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2770 0 0 {name=M78 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2740 0 1 {name=l384 lab=low_sample}
C {lab_pin.sym} 1060 2770 0 0 {name=l385 lab=running}
C {lab_pin.sym} 1100 2800 0 1 {name=l386 lab=sense_low}
C {lab_pin.sym} 1100 2770 0 1 {name=l387 lab=vss}
C {sg13g2_pr/rppd.sym} 1340 2770 0 0 {name=R3 w=0.5e-6 l=61.5e-6 model=rppd body=vss spiceprefix=X b=39 m=1}
C {lab_pin.sym} 1340 2740 0 1 {name=l388 lab=high_tap}
C {lab_pin.sym} 1340 2800 0 1 {name=l389 lab=mean}
T {1.28 M} 1410 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2770 0 0 {name=R4 w=0.5e-6 l=61.5e-6 model=rppd body=vss spiceprefix=X b=39 m=1}
C {lab_pin.sym} 1600 2740 0 1 {name=l390 lab=low_tap}
C {lab_pin.sym} 1600 2800 0 1 {name=l391 lab=mean}
T {1.28 M} 1670 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 2770 0 0 {name=C15 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 2740 0 1 {name=l392 lab=mean}
C {lab_pin.sym} 1860 2800 0 1 {name=l393 lab=vss}
T {3.0 pF, mean of both ramps} 1930 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 2770 0 0 {name=M69 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2800 0 1 {name=l394 lab=mean}
C {lab_pin.sym} 2100 2770 0 0 {name=l395 lab=ready}
C {lab_pin.sym} 2140 2740 0 1 {name=l396 lab=vdd}
C {lab_pin.sym} 2140 2770 0 1 {name=l397 lab=vdd}
T {high until ready} 2060 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 2770 0 0 {name=M70 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2800 0 1 {name=l398 lab=tail_a}
C {lab_pin.sym} 2360 2770 0 0 {name=l399 lab=vbp}
C {lab_pin.sym} 2400 2740 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 2400 2770 0 1 {name=l401 lab=vdd}
T {one unit} 2320 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 2770 0 0 {name=M71 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 2800 0 1 {name=l402 lab=cmp_a}
C {lab_pin.sym} 2620 2770 0 0 {name=l403 lab=mean}
C {lab_pin.sym} 2660 2740 0 1 {name=l404 lab=tail_a}
C {lab_pin.sym} 2660 2770 0 1 {name=l405 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3030 0 0 {name=M72 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3060 0 1 {name=l406 lab=mirror_a}
C {lab_pin.sym} 280 3030 0 0 {name=l407 lab=sense_a}
C {lab_pin.sym} 320 3000 0 1 {name=l408 lab=tail_a}
C {lab_pin.sym} 320 3030 0 1 {name=l409 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 3030 0 0 {name=M73 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3000 0 1 {name=l410 lab=mirror_a}
C {lab_pin.sym} 540 3030 0 0 {name=l411 lab=mirror_a}
C {lab_pin.sym} 580 3060 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 580 3030 0 1 {name=l413 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 3030 0 0 {name=M74 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3000 0 1 {name=l414 lab=cmp_a}
C {lab_pin.sym} 800 3030 0 0 {name=l415 lab=mirror_a}
C {lab_pin.sym} 840 3060 0 1 {name=l416 lab=vss}
C {lab_pin.sym} 840 3030 0 1 {name=l417 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3030 0 0 {name=M75 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3000 0 1 {name=l418 lab=cmp_a}
C {lab_pin.sym} 1060 3030 0 0 {name=l419 lab=pd}
C {lab_pin.sym} 1100 3060 0 1 {name=l420 lab=vss}
C {lab_pin.sym} 1100 3030 0 1 {name=l421 lab=vss}
T {low while running} 1020 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 3030 0 0 {name=M76 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3060 0 1 {name=l422 lab=timely_a}
C {lab_pin.sym} 1320 3030 0 0 {name=l423 lab=vbp}
C {lab_pin.sym} 1360 3000 0 1 {name=l424 lab=vdd}
C {lab_pin.sym} 1360 3030 0 1 {name=l425 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3030 0 0 {name=M77 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3000 0 1 {name=l426 lab=timely_a}
C {lab_pin.sym} 1580 3030 0 0 {name=l427 lab=cmp_a}
C {lab_pin.sym} 1620 3060 0 1 {name=l428 lab=vss}
C {lab_pin.sym} 1620 3030 0 1 {name=l429 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 3030 0 0 {name=M80 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 3060 0 1 {name=l430 lab=tail_b}
C {lab_pin.sym} 1840 3030 0 0 {name=l431 lab=vbp}
C {lab_pin.sym} 1880 3000 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 1880 3030 0 1 {name=l433 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 3030 0 0 {name=M81 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 3060 0 1 {name=l434 lab=cmp_b}
C {lab_pin.sym} 2100 3030 0 0 {name=l435 lab=mean}
C {lab_pin.sym} 2140 3000 0 1 {name=l436 lab=tail_b}
C {lab_pin.sym} 2140 3030 0 1 {name=l437 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 3030 0 0 {name=M82 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 3060 0 1 {name=l438 lab=mirror_b}
C {lab_pin.sym} 2360 3030 0 0 {name=l439 lab=sense_b}
C {lab_pin.sym} 2400 3000 0 1 {name=l440 lab=tail_b}
C {lab_pin.sym} 2400 3030 0 1 {name=l441 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 3030 0 0 {name=M83 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 3000 0 1 {name=l442 lab=mirror_b}
C {lab_pin.sym} 2620 3030 0 0 {name=l443 lab=mirror_b}
C {lab_pin.sym} 2660 3060 0 1 {name=l444 lab=vss}
C {lab_pin.sym} 2660 3030 0 1 {name=l445 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3290 0 0 {name=M84 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3260 0 1 {name=l446 lab=cmp_b}
C {lab_pin.sym} 280 3290 0 0 {name=l447 lab=mirror_b}
C {lab_pin.sym} 320 3320 0 1 {name=l448 lab=vss}
C {lab_pin.sym} 320 3290 0 1 {name=l449 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 3290 0 0 {name=M85 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3260 0 1 {name=l450 lab=cmp_b}
C {lab_pin.sym} 540 3290 0 0 {name=l451 lab=pd}
C {lab_pin.sym} 580 3320 0 1 {name=l452 lab=vss}
C {lab_pin.sym} 580 3290 0 1 {name=l453 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 3290 0 0 {name=M86 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 3320 0 1 {name=l454 lab=timely_b}
C {lab_pin.sym} 800 3290 0 0 {name=l455 lab=vbp}
C {lab_pin.sym} 840 3260 0 1 {name=l456 lab=vdd}
C {lab_pin.sym} 840 3290 0 1 {name=l457 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3290 0 0 {name=M87 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3260 0 1 {name=l458 lab=timely_b}
C {lab_pin.sym} 1060 3290 0 0 {name=l459 lab=cmp_b}
C {lab_pin.sym} 1100 3320 0 1 {name=l460 lab=vss}
C {lab_pin.sym} 1100 3290 0 1 {name=l461 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 3290 0 0 {name=M88 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3320 0 1 {name=l462 lab=running_mid}
C {lab_pin.sym} 1320 3290 0 0 {name=l463 lab=late_a}
C {lab_pin.sym} 1360 3260 0 1 {name=l464 lab=vdd}
C {lab_pin.sym} 1360 3290 0 1 {name=l465 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3290 0 0 {name=M89 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3320 0 1 {name=l466 lab=running}
C {lab_pin.sym} 1580 3290 0 0 {name=l467 lab=late_b}
C {lab_pin.sym} 1620 3260 0 1 {name=l468 lab=running_mid}
C {lab_pin.sym} 1620 3290 0 1 {name=l469 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 3290 0 0 {name=M90 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3260 0 1 {name=l470 lab=running}
C {lab_pin.sym} 1840 3290 0 0 {name=l471 lab=late_a}
C {lab_pin.sym} 1880 3320 0 1 {name=l472 lab=vss}
C {lab_pin.sym} 1880 3290 0 1 {name=l473 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 3290 0 0 {name=M91 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3260 0 1 {name=l474 lab=running}
C {lab_pin.sym} 2100 3290 0 0 {name=l475 lab=late_b}
C {lab_pin.sym} 2140 3320 0 1 {name=l476 lab=vss}
C {lab_pin.sym} 2140 3290 0 1 {name=l477 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 3290 0 0 {name=M100 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 3260 0 1 {name=l478 lab=stall}
C {lab_pin.sym} 2360 3290 0 0 {name=l479 lab=running}
C {lab_pin.sym} 2400 3320 0 1 {name=l480 lab=vss}
C {lab_pin.sym} 2400 3290 0 1 {name=l481 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 3290 0 0 {name=M101 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 3320 0 1 {name=l482 lab=stall}
C {lab_pin.sym} 2620 3290 0 0 {name=l483 lab=running}
C {lab_pin.sym} 2660 3260 0 1 {name=l484 lab=vdd}
C {lab_pin.sym} 2660 3290 0 1 {name=l485 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 300 3550 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 3520 0 1 {name=l486 lab=late_a}
C {lab_pin.sym} 300 3580 0 1 {name=l487 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 3550 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 3520 0 1 {name=l488 lab=late_b}
C {lab_pin.sym} 560 3580 0 1 {name=l489 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 3550 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 820 3520 0 1 {name=l490 lab=running}
C {lab_pin.sym} 820 3580 0 1 {name=l491 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3550 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 3520 0 1 {name=l492 lab=cmp_a}
C {lab_pin.sym} 1080 3580 0 1 {name=l493 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 3550 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1340 3520 0 1 {name=l494 lab=cmp_b}
C {lab_pin.sym} 1340 3580 0 1 {name=l495 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 3550 0 0 {name=M92 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3520 0 1 {name=l504 lab=lo_n}
C {lab_pin.sym} 2100 3550 0 0 {name=l505 lab=late_a}
C {lab_pin.sym} 2140 3580 0 1 {name=l506 lab=vss}
C {lab_pin.sym} 2140 3550 0 1 {name=l507 lab=vss}
T {NOR3 with M19} 2060 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 3550 0 0 {name=M93 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 3520 0 1 {name=l508 lab=lo_n}
C {lab_pin.sym} 2360 3550 0 0 {name=l509 lab=late_b}
C {lab_pin.sym} 2400 3580 0 1 {name=l510 lab=vss}
C {lab_pin.sym} 2400 3550 0 1 {name=l511 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 3550 0 0 {name=M94 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 3580 0 1 {name=l512 lab=lo_n_top}
C {lab_pin.sym} 2620 3550 0 0 {name=l513 lab=late_a}
C {lab_pin.sym} 2660 3520 0 1 {name=l514 lab=vdd}
C {lab_pin.sym} 2660 3550 0 1 {name=l515 lab=vdd}
T {NOR3 with M20} 2580 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3810 0 0 {name=M95 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3840 0 1 {name=l516 lab=lo_n_mid}
C {lab_pin.sym} 280 3810 0 0 {name=l517 lab=late_b}
C {lab_pin.sym} 320 3780 0 1 {name=l518 lab=lo_n_top}
C {lab_pin.sym} 320 3810 0 1 {name=l519 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 3810 0 0 {name=M96 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3780 0 1 {name=l520 lab=lo_b_n}
C {lab_pin.sym} 540 3810 0 0 {name=l521 lab=late_a}
C {lab_pin.sym} 580 3840 0 1 {name=l522 lab=vss}
C {lab_pin.sym} 580 3810 0 1 {name=l523 lab=vss}
T {NOR3 with M15} 500 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 3810 0 0 {name=M97 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3780 0 1 {name=l524 lab=lo_b_n}
C {lab_pin.sym} 800 3810 0 0 {name=l525 lab=late_b}
C {lab_pin.sym} 840 3840 0 1 {name=l526 lab=vss}
C {lab_pin.sym} 840 3810 0 1 {name=l527 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3810 0 0 {name=M98 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3840 0 1 {name=l528 lab=lo_b_n_top}
C {lab_pin.sym} 1060 3810 0 0 {name=l529 lab=late_a}
C {lab_pin.sym} 1100 3780 0 1 {name=l530 lab=vdd}
C {lab_pin.sym} 1100 3810 0 1 {name=l531 lab=vdd}
T {NOR3 with M16} 1020 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 3810 0 0 {name=M99 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3840 0 1 {name=l532 lab=lo_b_n_mid}
C {lab_pin.sym} 1320 3810 0 0 {name=l533 lab=late_b}
C {lab_pin.sym} 1360 3780 0 1 {name=l534 lab=lo_b_n_top}
C {lab_pin.sym} 1360 3810 0 1 {name=l535 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1600 3810 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 3780 0 1 {name=l536 lab=stall}
C {lab_pin.sym} 1600 3840 0 1 {name=l537 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 3810 0 0 {name=M79 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3780 0 1 {name=l566 lab=high_tap}
C {lab_pin.sym} 1840 3810 0 0 {name=l567 lab=pd_b}
C {lab_pin.sym} 1880 3840 0 1 {name=l568 lab=high_sample}
C {lab_pin.sym} 1880 3810 0 1 {name=l569 lab=vss}
T {open in power-down} 1800 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 3810 0 0 {name=M102 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3780 0 1 {name=l570 lab=low_tap}
C {lab_pin.sym} 2100 3810 0 0 {name=l571 lab=pd_b}
C {lab_pin.sym} 2140 3840 0 1 {name=l572 lab=low_sample}
C {lab_pin.sym} 2140 3810 0 1 {name=l573 lab=vss}
T {More wire loads} 300 4130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 4220 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 4190 0 1 {name=l538 lab=clk}
C {lab_pin.sym} 300 4250 0 1 {name=l539 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 4220 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 4190 0 1 {name=l540 lab=phase_p}
C {lab_pin.sym} 560 4250 0 1 {name=l541 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 4220 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 4190 0 1 {name=l542 lab=phase_q}
C {lab_pin.sym} 820 4250 0 1 {name=l543 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 4220 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 4190 0 1 {name=l544 lab=latch_p}
C {lab_pin.sym} 1080 4250 0 1 {name=l545 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 4220 0 0 {name=C26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1340 4190 0 1 {name=l546 lab=latch_q}
C {lab_pin.sym} 1340 4250 0 1 {name=l547 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 4220 0 0 {name=C27 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 4190 0 1 {name=l548 lab=lo_n}
C {lab_pin.sym} 1600 4250 0 1 {name=l549 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 4220 0 0 {name=C28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1860 4190 0 1 {name=l550 lab=lo_b_n}
C {lab_pin.sym} 1860 4250 0 1 {name=l551 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 4220 0 0 {name=C29 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2120 4190 0 1 {name=l552 lab=pd}
C {lab_pin.sym} 2120 4250 0 1 {name=l553 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2380 4220 0 0 {name=C30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2380 4190 0 1 {name=l554 lab=steer}
C {lab_pin.sym} 2380 4250 0 1 {name=l555 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 4220 0 0 {name=C31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2640 4190 0 1 {name=l556 lab=pump_a}
C {lab_pin.sym} 2640 4250 0 1 {name=l557 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 4480 0 0 {name=C32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 4450 0 1 {name=l558 lab=pump_b}
C {lab_pin.sym} 300 4510 0 1 {name=l559 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 4480 0 0 {name=C33 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 4450 0 1 {name=l560 lab=ok_n}
C {lab_pin.sym} 560 4510 0 1 {name=l561 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 4480 0 0 {name=C34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 4450 0 1 {name=l562 lab=clk_ok}
C {lab_pin.sym} 820 4510 0 1 {name=l563 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 4480 0 0 {name=C35 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 4450 0 1 {name=l564 lab=gate_mid}
C {lab_pin.sym} 1080 4510 0 1 {name=l565 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 4480 0 0 {name=M103 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 4510 0 1 {name=l574 lab=timely_a}
C {lab_pin.sym} 1320 4480 0 0 {name=l575 lab=pd_b}
C {lab_pin.sym} 1360 4450 0 1 {name=l576 lab=vdd}
C {lab_pin.sym} 1360 4480 0 1 {name=l577 lab=vdd}
T {high in power-down} 1280 4530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 4480 0 0 {name=M104 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4510 0 1 {name=l578 lab=late_a}
C {lab_pin.sym} 1580 4480 0 0 {name=l579 lab=timely_a}
C {lab_pin.sym} 1620 4450 0 1 {name=l580 lab=vdd}
C {lab_pin.sym} 1620 4480 0 1 {name=l581 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 4480 0 0 {name=M105 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 4450 0 1 {name=l582 lab=late_a}
C {lab_pin.sym} 1840 4480 0 0 {name=l583 lab=timely_a}
C {lab_pin.sym} 1880 4510 0 1 {name=l584 lab=vss}
C {lab_pin.sym} 1880 4480 0 1 {name=l585 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 4480 0 0 {name=M106 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 4510 0 1 {name=l586 lab=timely_b}
C {lab_pin.sym} 2100 4480 0 0 {name=l587 lab=pd_b}
C {lab_pin.sym} 2140 4450 0 1 {name=l588 lab=vdd}
C {lab_pin.sym} 2140 4480 0 1 {name=l589 lab=vdd}
T {high in power-down} 2060 4530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 4480 0 0 {name=M107 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 4510 0 1 {name=l590 lab=late_b}
C {lab_pin.sym} 2360 4480 0 0 {name=l591 lab=timely_b}
C {lab_pin.sym} 2400 4450 0 1 {name=l592 lab=vdd}
C {lab_pin.sym} 2400 4480 0 1 {name=l593 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 4480 0 0 {name=M108 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 4450 0 1 {name=l594 lab=late_b}
C {lab_pin.sym} 2620 4480 0 0 {name=l595 lab=timely_b}
C {lab_pin.sym} 2660 4510 0 1 {name=l596 lab=vss}
C {lab_pin.sym} 2660 4480 0 1 {name=l597 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 4740 0 0 {name=C36 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 4710 0 1 {name=l598 lab=timely_a}
C {lab_pin.sym} 300 4770 0 1 {name=l599 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 4740 0 0 {name=C37 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 4710 0 1 {name=l600 lab=timely_b}
C {lab_pin.sym} 560 4770 0 1 {name=l601 lab=vss}
T {Ramps a and b run in the high and low half periods and are reset in the other.
Ramps high and low run six times faster, and the mean of both, taken through
followers so that the ramps see no load, sits at 1.5 times the normal peak of
a and b whatever the bias current, the capacitance and the clock period. A ramp
that passes the mean marks a missing edge about a quarter period late, and then
lo and lo_b are both held high, which balances the quad of phase_detect and
zeroes the reference. The mean is held while stalled. The first edge that
returns resets the late ramp and releases lo at once. The mean is held at
vdd until ready, because a supply ramp with pd low would otherwise leave it
below the ramps, stalled for good with its samplers open.} 2480 600 0 0 0.25 0.25 {}

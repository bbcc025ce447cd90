v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
phase_detect.sch   Gilbert quadrature phase detector
-----------------------------------------------------------------------} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=lo}
C {ipin.sym} 0 40 0 0 {name=p2 lab=lo_b}
C {ipin.sym} 0 80 0 0 {name=p3 lab=rfp}
C {ipin.sym} 0 120 0 0 {name=p4 lab=rfn}
C {opin.sym} 0 160 0 0 {name=p5 lab=iout}
C {ipin.sym} 0 200 0 0 {name=p6 lab=vbn}
C {ipin.sym} 0 240 0 0 {name=p7 lab=vbp}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {RF pair with split tails} 300 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=tail_p}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vss}
T {bias unit copy} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=tail_n}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {bias unit copy} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 lab=rf_p}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=rfp}
C {lab_pin.sym} 940 30 0 1 {name=l11 lab=tail_p}
C {lab_pin.sym} 940 0 0 1 {name=l12 lab=vss}
T {small drain charge} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=rf_n}
C {lab_pin.sym} 1160 0 0 0 {name=l14 lab=rfn}
C {lab_pin.sym} 1200 30 0 1 {name=l15 lab=tail_n}
C {lab_pin.sym} 1200 0 0 1 {name=l16 lab=vss}
T {small drain charge} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1 w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l17 lab=tail_p}
C {lab_pin.sym} 1440 30 0 1 {name=l18 lab=tail_n}
T {62k, sets Kd} 1380 50 0 0 0.2 0.2 {}
T {Switching quad} 300 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=quad_p}
C {lab_pin.sym} 380 260 0 0 {name=l20 lab=lo}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=rf_p}
C {lab_pin.sym} 420 260 0 1 {name=l22 lab=vss}
T {rail gate, minimum charge} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 260 0 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l23 lab=quad_n}
C {lab_pin.sym} 640 260 0 0 {name=l24 lab=lo_b}
C {lab_pin.sym} 680 290 0 1 {name=l25 lab=rf_p}
C {lab_pin.sym} 680 260 0 1 {name=l26 lab=vss}
T {rail gate, minimum charge} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 260 0 0 {name=M7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l27 lab=quad_n}
C {lab_pin.sym} 900 260 0 0 {name=l28 lab=lo}
C {lab_pin.sym} 940 290 0 1 {name=l29 lab=rf_n}
C {lab_pin.sym} 940 260 0 1 {name=l30 lab=vss}
T {rail gate, minimum charge} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 260 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=l31 lab=quad_p}
C {lab_pin.sym} 1160 260 0 0 {name=l32 lab=lo_b}
C {lab_pin.sym} 1200 290 0 1 {name=l33 lab=rf_n}
C {lab_pin.sym} 1200 260 0 1 {name=l34 lab=vss}
T {rail gate, minimum charge} 1120 310 0 0 0.2 0.2 {}
T {Quad cascodes and their bias} 300 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l35 lab=out_p}
C {lab_pin.sym} 380 520 0 0 {name=l36 lab=casc}
C {lab_pin.sym} 420 550 0 1 {name=l37 lab=quad_p}
C {lab_pin.sym} 420 520 0 1 {name=l38 lab=vss}
T {holds quad near 1.1 V} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 520 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 490 0 1 {name=l39 lab=out_n}
C {lab_pin.sym} 640 520 0 0 {name=l40 lab=casc}
C {lab_pin.sym} 680 550 0 1 {name=l41 lab=quad_n}
C {lab_pin.sym} 680 520 0 1 {name=l42 lab=vss}
T {holds quad near 1.1 V} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 520 0 0 {name=M17 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 550 0 1 {name=l43 lab=casc}
C {lab_pin.sym} 900 520 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 940 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 940 520 0 1 {name=l46 lab=vdd}
T {sixteenth unit} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 520 0 0 {name=M18 l=20u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 490 0 1 {name=l47 lab=casc}
C {lab_pin.sym} 1160 520 0 0 {name=l48 lab=casc}
C {lab_pin.sym} 1200 550 0 1 {name=l49 lab=casc_mid}
C {lab_pin.sym} 1200 520 0 1 {name=l50 lab=vss}
T {two-VGS stack} 1120 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 520 0 0 {name=M19 l=20u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l51 lab=casc_mid}
C {lab_pin.sym} 1420 520 0 0 {name=l52 lab=casc_mid}
C {lab_pin.sym} 1460 550 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l54 lab=vss}
T {two-VGS stack} 1380 570 0 0 0.2 0.2 {}
T {PMOS loads and mirrors} 300 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 780 0 0 {name=M9 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l55 lab=out_p}
C {lab_pin.sym} 380 780 0 0 {name=l56 lab=out_p}
C {lab_pin.sym} 420 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 420 780 0 1 {name=l58 lab=vdd}
T {area for offset} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 780 0 0 {name=M10 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 810 0 1 {name=l59 lab=out_n}
C {lab_pin.sym} 640 780 0 0 {name=l60 lab=out_n}
C {lab_pin.sym} 680 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 680 780 0 1 {name=l62 lab=vdd}
T {area for offset} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 780 0 0 {name=M11 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 810 0 1 {name=l63 lab=fold}
C {lab_pin.sym} 900 780 0 0 {name=l64 lab=out_p}
C {lab_pin.sym} 940 750 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 940 780 0 1 {name=l66 lab=vdd}
T {area for offset} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 780 0 0 {name=M12 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 810 0 1 {name=l67 lab=iout}
C {lab_pin.sym} 1160 780 0 0 {name=l68 lab=out_n}
C {lab_pin.sym} 1200 750 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1200 780 0 1 {name=l70 lab=vdd}
T {area for offset} 1120 830 0 0 0.2 0.2 {}
T {NMOS output mirror} 300 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=M13 l=28u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l71 lab=fold}
C {lab_pin.sym} 380 1040 0 0 {name=l72 lab=fold}
C {lab_pin.sym} 420 1070 0 1 {name=l73 lab=degen_a}
C {lab_pin.sym} 420 1040 0 1 {name=l74 lab=vss}
T {area for offset} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1040 0 0 {name=M14 l=28u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1010 0 1 {name=l75 lab=iout}
C {lab_pin.sym} 640 1040 0 0 {name=l76 lab=fold}
C {lab_pin.sym} 680 1070 0 1 {name=l77 lab=degen_b}
C {lab_pin.sym} 680 1040 0 1 {name=l78 lab=vss}
T {area for offset} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1040 0 0 {name=R2 w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1010 0 1 {name=l79 lab=degen_a}
C {lab_pin.sym} 920 1070 0 1 {name=l80 lab=vss}
T {60k, lowers gm/I} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 1040 0 0 {name=R3 w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 1010 0 1 {name=l81 lab=degen_b}
C {lab_pin.sym} 1180 1070 0 1 {name=l82 lab=vss}
T {60k, lowers gm/I} 1120 1090 0 0 0.2 0.2 {}
T {Wire loads} 300 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 1300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=l83 lab=out_p}
C {lab_pin.sym} 400 1330 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l85 lab=out_n}
C {lab_pin.sym} 660 1330 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 1300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l87 lab=fold}
C {lab_pin.sym} 920 1330 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 1300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 1270 0 1 {name=l89 lab=iout}
C {lab_pin.sym} 1180 1330 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1300 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 1 {name=l91 lab=rf_p}
C {lab_pin.sym} 1440 1330 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 1300 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l93 lab=rf_n}
C {lab_pin.sym} 1700 1330 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1960 1300 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1960 1270 0 1 {name=l95 lab=tail_p}
C {lab_pin.sym} 1960 1330 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 1300 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l97 lab=tail_n}
C {lab_pin.sym} 2220 1330 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2480 1300 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2480 1270 0 1 {name=l99 lab=quad_p}
C {lab_pin.sym} 2480 1330 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2740 1300 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2740 1270 0 1 {name=l101 lab=quad_n}
C {lab_pin.sym} 2740 1330 0 1 {name=l102 lab=vss}
T {tails: 20 um of metal1 and the rppd head; quads: 20 um to the cascodes} 1960 1380 0 0 0.2 0.2 {}
T {Average iout leaves the cell when rfp-rfn lags lo by more than 90 degrees.} 2480 0 0 0 0.25 0.25 {}
T {M15 and M16 hold the quad sources near 1.1 V, so the quad turns on soon after
lo and lo_b cross mid-rail. If both were low for long, the RF charge of that gap
would land on the new side and shift the zero of iout. refdrv also makes the
two overlap high.} 2480 120 0 0 0.25 0.25 {}
T {The degeneration resistors let M13 and M14 stay at 0.4 V overdrive for
0.5 V compliance while their current mismatch stays low.} 2480 240 0 0 0.25 0.25 {}

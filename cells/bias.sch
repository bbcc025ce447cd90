v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------\nbias.sch   Self-biased reference, vcm and ready flag\n-----------------------------------------------------------------------} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=pd}
C {opin.sym} 0 40 0 0 {name=p2 lab=pd_b}
C {opin.sym} 0 80 0 0 {name=p3 lab=ready}
C {opin.sym} 0 120 0 0 {name=p4 lab=vcm}
C {opin.sym} 0 160 0 0 {name=p5 lab=vbn}
C {opin.sym} 0 200 0 0 {name=p6 lab=vbp}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vss}
T {------------------------------\nPower-down buffer\n------------------------------} 200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=pd_n}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {rail gate, L rule} 260 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l5 lab=pd_n}
C {lab_pin.sym} 180 120 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 220 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pd_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=pd_int}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=M4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=pd_int}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=pd_n}
C {lab_pin.sym} 420 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=pd_int}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=pd_b}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {drives the macro} 660 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=M6 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l21 lab=pd_b}
C {lab_pin.sym} 580 120 0 0 {name=l22 lab=pd_int}
C {lab_pin.sym} 620 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=vss}
T {------------------------------\nBeta multiplier core\n------------------------------} 200 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=core_p}
C {lab_pin.sym} 220 430 0 1 {name=l27 lab=core_n}
C {lab_pin.sym} 220 400 0 1 {name=l28 lab=vdd}
T {mirror unit} 260 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M11 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=core_p}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=core_p}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=M12 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l33 lab=core_n}
C {lab_pin.sym} 180 520 0 0 {name=l34 lab=core_n}
C {lab_pin.sym} 220 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l36 lab=vss}
T {unit diode} 260 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=M13 l=4u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l37 lab=core_p}
C {lab_pin.sym} 380 520 0 0 {name=l38 lab=core_n}
C {lab_pin.sym} 420 550 0 1 {name=l39 lab=core_s}
C {lab_pin.sym} 420 520 0 1 {name=l40 lab=vss}
T {four units, K = 4} 460 510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 640 0 0 {name=R1 w=1e-6 l=113e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 420 610 0 1 {name=l41 lab=core_s}
C {lab_pin.sym} 420 670 0 1 {name=l42 lab=vss}
T {sets 2.5 uA} 460 630 0 0 0.15 0.15 {}
T {------------------------------\nStart-up\n------------------------------} 700 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l44 lab=start}
C {lab_pin.sym} 720 430 0 1 {name=l45 lab=kick}
C {lab_pin.sym} 720 400 0 1 {name=l46 lab=vdd}
T {limits the kick} 760 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l47 lab=kick}
C {lab_pin.sym} 680 520 0 0 {name=l48 lab=pd_int}
C {lab_pin.sym} 720 550 0 1 {name=l49 lab=core_n}
C {lab_pin.sym} 720 520 0 1 {name=l50 lab=vdd}
T {off in power-down} 760 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=M22 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l52 lab=core_p}
C {lab_pin.sym} 920 430 0 1 {name=l53 lab=start}
C {lab_pin.sym} 920 400 0 1 {name=l54 lab=vdd}
T {on once core_p falls} 960 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=M23 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l55 lab=start}
C {lab_pin.sym} 880 520 0 0 {name=l56 lab=pd_int}
C {lab_pin.sym} 920 550 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l58 lab=vss}
T {clears start} 960 510 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 460 0 0 {name=C21 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l251 lab=start}
C {lab_pin.sym} 1100 490 0 1 {name=l252 lab=vss}
T {0.12 pF, power-on} 1140 450 0 0 0.15 0.15 {}
T {start is cleared in power-down, so M20 kicks core_n at release\nuntil M22 sees core current and lifts start to vdd. Nothing pulls\nstart down again, so the kick draws no static current. With pd low\nduring a supply ramp nothing clears start, so C21 holds it near vss\nagainst the gate coupling of M20 and M59 to vdd.} 660 600 0 0 0.2 0.2 {}
T {------------------------------\nPower-down clamps\n------------------------------} 1200 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M30 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l59 lab=core_n}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=pd_int}
C {lab_pin.sym} 1220 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l62 lab=vss}
T {rail gates, L rule} 1260 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l64 lab=pd_b}
C {lab_pin.sym} 1420 430 0 1 {name=l65 lab=core_p}
C {lab_pin.sym} 1420 400 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=M32 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l67 lab=vbn}
C {lab_pin.sym} 1180 520 0 0 {name=l68 lab=pd_int}
C {lab_pin.sym} 1220 550 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=M33 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 520 0 0 {name=l72 lab=pd_b}
C {lab_pin.sym} 1420 550 0 1 {name=l73 lab=vbp}
C {lab_pin.sym} 1420 520 0 1 {name=l74 lab=vdd}
T {------------------------------\nBias outputs\n------------------------------} 200 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=M40 l=2u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l76 lab=core_p}
C {lab_pin.sym} 220 830 0 1 {name=l77 lab=vbn}
C {lab_pin.sym} 220 800 0 1 {name=l78 lab=vdd}
T {4 units for the gate load} 260 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 920 0 0 {name=M41 l=4u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 180 920 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 220 950 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 220 920 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=M42 l=2u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 520 830 0 1 {name=l85 lab=vbp}
C {lab_pin.sym} 520 800 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 920 0 0 {name=M43 l=4u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 890 0 1 {name=l87 lab=vbp}
C {lab_pin.sym} 480 920 0 0 {name=l88 lab=core_n}
C {lab_pin.sym} 520 950 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 520 920 0 1 {name=l90 lab=vss}
T {4 units for the gate load} 560 910 0 0 0.15 0.15 {}
T {------------------------------\nCommon-mode reference\n------------------------------} 900 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 760 0 0 {name=M50 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 880 760 0 0 {name=l202 lab=core_p}
C {lab_pin.sym} 920 790 0 1 {name=l203 lab=ptat_a}
C {lab_pin.sym} 920 760 0 1 {name=l204 lab=vdd}
T {seed, about 0.1 uA} 960 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 880 0 0 {name=M52 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l205 lab=ptat_a}
C {lab_pin.sym} 880 880 0 0 {name=l206 lab=ptat_a}
C {lab_pin.sym} 920 910 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l208 lab=vss}
T {weak inversion} 960 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 880 0 0 {name=M53 l=1u w=40u ng=4 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 850 0 1 {name=l209 lab=ptat_b}
C {lab_pin.sym} 1080 880 0 0 {name=l210 lab=ptat_a}
C {lab_pin.sym} 1120 910 0 1 {name=l211 lab=ptat_r}
C {lab_pin.sym} 1120 880 0 1 {name=l212 lab=vss}
T {eight units} 1160 870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 980 0 0 {name=R52 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 950 0 1 {name=l213 lab=ptat_r}
C {lab_pin.sym} 1100 1010 0 1 {name=l214 lab=vss}
T {1.6 uA, n Ut ln 8} 1140 970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 760 0 0 {name=M54 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1080 760 0 0 {name=l216 lab=ptat_b}
C {lab_pin.sym} 1120 790 0 1 {name=l217 lab=ptat_b}
C {lab_pin.sym} 1120 760 0 1 {name=l218 lab=vdd}
T {long L, low vdd pull} 1160 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 760 0 0 {name=M55 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1280 760 0 0 {name=l220 lab=ptat_b}
C {lab_pin.sym} 1320 790 0 1 {name=l221 lab=ptat_a}
C {lab_pin.sym} 1320 760 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 760 0 0 {name=M56 l=4u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1480 760 0 0 {name=l224 lab=ptat_b}
C {lab_pin.sym} 1520 790 0 1 {name=l225 lab=vcm}
C {lab_pin.sym} 1520 760 0 1 {name=l226 lab=vdd}
T {four times the PTAT current} 1560 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 880 0 0 {name=M51 l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l227 lab=vcm}
C {lab_pin.sym} 1480 880 0 0 {name=l228 lab=vcm_tap}
C {lab_pin.sym} 1520 910 0 1 {name=l229 lab=vcm_s}
C {lab_pin.sym} 1520 880 0 1 {name=l230 lab=vss}
T {weak inversion, CTAT} 1560 870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 980 0 0 {name=R53 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 950 0 1 {name=l231 lab=vcm_s}
C {lab_pin.sym} 1500 1010 0 1 {name=l232 lab=vss}
T {PTAT drop, zero TC} 1540 970 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 820 0 0 {name=R50 w=0.5e-6 l=97.7e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1700 790 0 1 {name=l233 lab=vcm}
C {lab_pin.sym} 1700 850 0 1 {name=l234 lab=vcm_tap}
C {sg13g2_pr/rppd.sym} 1700 940 0 0 {name=R51 w=0.5e-6 l=133.1e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1700 910 0 1 {name=l235 lab=vcm_tap}
C {lab_pin.sym} 1700 970 0 1 {name=l236 lab=vss}
T {ratio sets vcm} 1740 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1850 880 0 0 {name=C50 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1850 850 0 1 {name=l237 lab=vcm}
C {lab_pin.sym} 1850 910 0 1 {name=l238 lab=vss}
T {quiet node} 1890 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1000 0 0 {name=M57 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l240 lab=pd_b}
C {lab_pin.sym} 1320 1030 0 1 {name=l241 lab=ptat_b}
C {lab_pin.sym} 1320 1000 0 1 {name=l242 lab=vdd}
T {rail gate, L rule} 1360 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1120 0 0 {name=M58 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l243 lab=ptat_a}
C {lab_pin.sym} 1280 1120 0 0 {name=l244 lab=pd_int}
C {lab_pin.sym} 1320 1150 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 1320 1120 0 1 {name=l246 lab=vss}
T {rail gate, L rule} 1360 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1000 0 0 {name=M59 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1680 1000 0 0 {name=l232 lab=start}
C {lab_pin.sym} 1720 1030 0 1 {name=l233 lab=ptat_kick}
C {lab_pin.sym} 1720 1000 0 1 {name=l234 lab=vdd}
T {kick, as M20} 1760 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1120 0 0 {name=M48 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1090 0 1 {name=l235 lab=ptat_kick}
C {lab_pin.sym} 1680 1120 0 0 {name=l236 lab=pd_int}
C {lab_pin.sym} 1720 1150 0 1 {name=l237 lab=ptat_a}
C {lab_pin.sym} 1720 1120 0 1 {name=l238 lab=vdd}
T {off in power-down} 1760 1110 0 0 0.15 0.15 {}
T {vcm is (VGS(M51) + I R53) times 1 + R50/R51, with I from the\nweak-inversion PTAT pair M52, M53. The PTAT drop cancels the\nthreshold drift with temperature, and every term is a ratio of\nrppd, so the sheet corner drops out. M59 kicks the pair at release\nand M50 keeps it from resting at zero current.} 900 1180 0 0 0.2 0.2 {}
T {------------------------------\nReady flag\n------------------------------} 200 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=M60 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 220 1230 0 1 {name=l107 lab=timer}
C {lab_pin.sym} 220 1200 0 1 {name=l108 lab=vdd}
T {unit on the loaded vbp} 260 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1320 0 0 {name=M61 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=l109 lab=timer}
C {lab_pin.sym} 180 1320 0 0 {name=l110 lab=pd_int}
C {lab_pin.sym} 220 1350 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 220 1320 0 1 {name=l112 lab=vss}
T {empties timer at once} 260 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 350 1260 0 0 {name=C60 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 1230 0 1 {name=l113 lab=timer}
C {lab_pin.sym} 350 1290 0 1 {name=l114 lab=vss}
T {sets ready delay} 390 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=M62 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l116 lab=timer}
C {lab_pin.sym} 620 1230 0 1 {name=l117 lab=ready_n}
C {lab_pin.sym} 620 1200 0 1 {name=l118 lab=vdd}
T {long L, slow input} 660 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1320 0 0 {name=M63 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l119 lab=ready_n}
C {lab_pin.sym} 580 1320 0 0 {name=l120 lab=timer}
C {lab_pin.sym} 620 1350 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 620 1320 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=M64 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l124 lab=pd_int}
C {lab_pin.sym} 820 1230 0 1 {name=l125 lab=ready_p}
C {lab_pin.sym} 820 1200 0 1 {name=l126 lab=vdd}
T {NOR with pd, fast clear} 860 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1320 0 0 {name=M65 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1290 0 1 {name=l127 lab=ready_p}
C {lab_pin.sym} 780 1320 0 0 {name=l128 lab=ready_n}
C {lab_pin.sym} 820 1350 0 1 {name=l129 lab=ready}
C {lab_pin.sym} 820 1320 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1320 0 0 {name=M66 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 1 {name=l131 lab=ready}
C {lab_pin.sym} 980 1320 0 0 {name=l132 lab=ready_n}
C {lab_pin.sym} 1020 1350 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1020 1320 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1320 0 0 {name=M67 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l135 lab=ready}
C {lab_pin.sym} 1180 1320 0 0 {name=l136 lab=pd_int}
C {lab_pin.sym} 1220 1350 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1220 1320 0 1 {name=l138 lab=vss}
T {------------------------------\nEstimated wire loads\n------------------------------} 200 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 1550 0 0 {name=C70 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1520 0 1 {name=l139 lab=core_n}
C {lab_pin.sym} 200 1580 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1550 0 0 {name=C71 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1520 0 1 {name=l141 lab=core_p}
C {lab_pin.sym} 300 1580 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1550 0 0 {name=C72 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1520 0 1 {name=l143 lab=start}
C {lab_pin.sym} 400 1580 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1550 0 0 {name=C73 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1520 0 1 {name=l145 lab=vbn}
C {lab_pin.sym} 500 1580 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1550 0 0 {name=C74 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1520 0 1 {name=l147 lab=vbp}
C {lab_pin.sym} 600 1580 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1550 0 0 {name=C75 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 1520 0 1 {name=l149 lab=vcm}
C {lab_pin.sym} 700 1580 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1550 0 0 {name=C76 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 1520 0 1 {name=l151 lab=pd_b}
C {lab_pin.sym} 800 1580 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1550 0 0 {name=C78 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1520 0 1 {name=l247 lab=ptat_a}
C {lab_pin.sym} 1000 1580 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1550 0 0 {name=C79 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 1520 0 1 {name=l249 lab=ptat_b}
C {lab_pin.sym} 1100 1580 0 1 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1550 0 0 {name=C77 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1520 0 1 {name=l153 lab=ready}
C {lab_pin.sym} 900 1580 0 1 {name=l154 lab=vss}

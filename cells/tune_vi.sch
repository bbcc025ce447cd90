v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
tune_vi.sch   Loop filter, preset and tuning V-to-I
-----------------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=iin}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vc}
C {ipin.sym} 0 60 0 0 {name=p3 lab=pd_b}
C {ipin.sym} 0 90 0 0 {name=p4 lab=ready}
C {ipin.sym} 0 120 0 0 {name=p5 lab=clk_ok}
C {ipin.sym} 0 135 0 0 {name=p11 lab=stall}
C {opin.sym} 0 150 0 0 {name=p6 lab=vtune}
C {ipin.sym} 0 180 0 0 {name=p7 lab=vbn}
C {ipin.sym} 0 210 0 0 {name=p8 lab=vbp}
C {iopin.sym} 0 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 270 0 0 {name=p10 lab=vss}
T {----------------------------------------
Ripple filter and loop capacitor
----------------------------------------} 300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=C1 model=cap_cmim w=24.4e-6 l=24.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 20 0 1 {name=l1 lab=iin}
C {lab_pin.sym} 300 80 0 1 {name=l2 lab=vss}
T {ripple capacitor, 0.88 pF, keeps the pole with the 5 pF loop capacitor} 370 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 50 0 0 {name=R1 w=0.5e-6 l=61.5e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 550 20 0 1 {name=l3 lab=iin}
C {lab_pin.sym} 550 80 0 1 {name=l4 lab=vc}
T {640 k, pole near 310 kHz} 620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 50 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 20 0 1 {name=l5 lab=vc}
C {lab_pin.sym} 800 80 0 1 {name=l6 lab=vss}
T {loop capacitor, 5.0 pF} 870 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l7 lab=iin}
C {lab_pin.sym} 300 280 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 250 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 550 220 0 1 {name=l9 lab=vc}
C {lab_pin.sym} 550 280 0 1 {name=l10 lab=vss}
T {----------------------------------------
V-to-I and tuning mirror master
----------------------------------------} 1400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 50 0 0 {name=M1 l=2u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1380 50 0 0 {name=l12 lab=vtune}
C {lab_pin.sym} 1420 80 0 1 {name=l13 lab=vtune}
C {lab_pin.sym} 1420 50 0 1 {name=l14 lab=vdd}
T {two V_B source units} 1470 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=M4 l=2u w=8u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l23 lab=vtune}
C {lab_pin.sym} 1380 250 0 0 {name=l24 lab=vc}
C {lab_pin.sym} 1420 280 0 1 {name=l25 lab=degeneration}
C {lab_pin.sym} 1420 250 0 1 {name=l26 lab=vss}
T {two units of M9} 1470 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 450 0 0 {name=R2 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 420 0 1 {name=l27 lab=degeneration}
C {lab_pin.sym} 1400 480 0 1 {name=l28 lab=vss}
T {80 k, 12 uA/V} 1470 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 250 0 0 {name=M5 l=4u w=2.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l29 lab=vtune}
C {lab_pin.sym} 1080 250 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1120 280 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1120 250 0 1 {name=l32 lab=vss}
T {floor, 1.4 bias units} 1170 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 50 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 20 0 1 {name=l33 lab=vtune}
C {lab_pin.sym} 1100 80 0 1 {name=l34 lab=vss}
T {vc drives M4 directly. A PMOS level shift ahead of it ran out of
headroom near vc = 1.7 V at 3.0 V, below where the slow hot corners lock.} 1100 560 0 0 0.2 0.2 {}
T {----------------------------------------
Replica input stage and preset driver
----------------------------------------} 1400 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 850 0 0 {name=M8 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 820 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1680 850 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 1720 880 0 1 {name=l45 lab=replica_drain}
C {lab_pin.sym} 1720 850 0 1 {name=l46 lab=vdd}
T {half the nominal M4 current} 1770 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1050 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1020 0 1 {name=l47 lab=replica_drain}
C {lab_pin.sym} 1680 1050 0 0 {name=l48 lab=replica_level}
C {lab_pin.sym} 1720 1080 0 1 {name=l49 lab=replica_degeneration}
C {lab_pin.sym} 1720 1050 0 1 {name=l50 lab=vss}
T {one unit} 1770 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1250 0 0 {name=R3 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1700 1220 0 1 {name=l51 lab=replica_degeneration}
C {lab_pin.sym} 1700 1280 0 1 {name=l52 lab=vss}
T {twice R2} 1770 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1050 0 0 {name=C6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1020 0 1 {name=l53 lab=replica_drain}
C {lab_pin.sym} 2000 1080 0 1 {name=l54 lab=vss}
T {damps replica loop} 2070 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 850 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 820 0 1 {name=l55 lab=replica_level}
C {lab_pin.sym} 2000 880 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1250 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 1220 0 1 {name=l57 lab=replica_drain}
C {lab_pin.sym} 2000 1280 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 850 0 0 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 820 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2280 850 0 0 {name=l60 lab=replica_drain}
C {lab_pin.sym} 2320 880 0 1 {name=l61 lab=replica_level}
C {lab_pin.sym} 2320 850 0 1 {name=l62 lab=vss}
T {closes the replica loop} 2370 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1050 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1020 0 1 {name=l63 lab=replica_level}
C {lab_pin.sym} 2280 1050 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 2320 1080 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2320 1050 0 1 {name=l66 lab=vss}
T {one bias unit} 2370 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 850 0 0 {name=M12 l=2u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 820 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2580 850 0 0 {name=l68 lab=replica_drain}
C {lab_pin.sym} 2620 880 0 1 {name=l69 lab=driver}
C {lab_pin.sym} 2620 850 0 1 {name=l70 lab=vss}
T {four of M10} 2670 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1050 0 0 {name=M13 l=4u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1020 0 1 {name=l71 lab=driver}
C {lab_pin.sym} 2580 1050 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 2620 1080 0 1 {name=l73 lab=driver_foot}
C {lab_pin.sym} 2620 1050 0 1 {name=l74 lab=vss}
T {four units, stiff against ripple} 2670 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1250 0 0 {name=M14 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1220 0 1 {name=l75 lab=driver_foot}
C {lab_pin.sym} 2580 1250 0 0 {name=l76 lab=hold}
C {lab_pin.sym} 2620 1280 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2620 1250 0 1 {name=l78 lab=vss}
T {driver off while running} 2670 1230 0 0 0.2 0.2 {}
T {----------------------------------------
Preset switches and power-down clamps
----------------------------------------} 300 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 850 0 0 {name=M15 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 1 {name=l79 lab=driver}
C {lab_pin.sym} 280 850 0 0 {name=l80 lab=hold}
C {lab_pin.sym} 320 880 0 1 {name=l81 lab=switch_out}
C {lab_pin.sym} 320 850 0 1 {name=l82 lab=vss}
T {preset switch} 370 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 850 0 0 {name=M16 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l83 lab=driver}
C {lab_pin.sym} 580 850 0 0 {name=l84 lab=hold}
C {lab_pin.sym} 620 880 0 1 {name=l85 lab=iin}
C {lab_pin.sym} 620 850 0 1 {name=l86 lab=vss}
T {ripple capacitor clamp} 670 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 850 0 0 {name=R4 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 900 820 0 1 {name=l87 lab=switch_out}
C {lab_pin.sym} 900 880 0 1 {name=l88 lab=vc}
T {50 k, vc lags the replica} 970 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1050 0 0 {name=M17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l89 lab=vc}
C {lab_pin.sym} 280 1050 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 320 1080 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 320 1050 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1050 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l93 lab=iin}
C {lab_pin.sym} 580 1050 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 620 1080 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 620 1050 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1250 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l101 lab=replica_drain}
C {lab_pin.sym} 580 1250 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 620 1280 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 1250 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1450 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 280 1450 0 0 {name=l106 lab=pd_b}
C {lab_pin.sym} 320 1480 0 1 {name=l107 lab=vtune}
C {lab_pin.sym} 320 1450 0 1 {name=l108 lab=vdd}
T {V_B sources off} 370 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1450 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 580 1450 0 0 {name=l110 lab=pd_b}
C {lab_pin.sym} 620 1480 0 1 {name=l111 lab=replica_level}
C {lab_pin.sym} 620 1450 0 1 {name=l112 lab=vdd}
T {replica level starts high} 670 1430 0 0 0.2 0.2 {}
T {vc is charged through R4 and the replica level is pulled high in power-down.
After release the replica settles from above while vc still rises from below,
so the comparator cannot trip on a replica that is still moving.} 200 1560 0 0 0.2 0.2 {}
T {----------------------------------------
Reach comparator
----------------------------------------} 300 1750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1950 0 0 {name=M23 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1920 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 430 1950 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 470 1980 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 470 1950 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2150 0 0 {name=M24 l=1u w=8u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2120 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 280 2150 0 0 {name=l118 lab=replica_level}
C {lab_pin.sym} 320 2180 0 1 {name=l119 lab=compare}
C {lab_pin.sym} 320 2150 0 1 {name=l120 lab=vdd}
T {3:2 sets the trip offset} 370 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2150 0 0 {name=M25 l=1u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2120 0 1 {name=l121 lab=tail}
C {lab_pin.sym} 580 2150 0 0 {name=l122 lab=vc}
C {lab_pin.sym} 620 2180 0 1 {name=l123 lab=mirror}
C {lab_pin.sym} 620 2150 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2350 0 0 {name=M26 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2320 0 1 {name=l125 lab=compare}
C {lab_pin.sym} 280 2350 0 0 {name=l126 lab=mirror}
C {lab_pin.sym} 320 2380 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 320 2350 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2350 0 0 {name=M27 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2320 0 1 {name=l129 lab=mirror}
C {lab_pin.sym} 580 2350 0 0 {name=l130 lab=mirror}
C {lab_pin.sym} 620 2380 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 620 2350 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1950 0 0 {name=M28 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1920 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 880 1950 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 920 1980 0 1 {name=l135 lab=below}
C {lab_pin.sym} 920 1950 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2150 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2120 0 1 {name=l137 lab=below}
C {lab_pin.sym} 880 2150 0 0 {name=l138 lab=compare}
C {lab_pin.sym} 920 2180 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 920 2150 0 1 {name=l140 lab=vss}
T {gain to rail levels} 970 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2350 0 0 {name=M30 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2320 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 880 2350 0 0 {name=l142 lab=below}
C {lab_pin.sym} 920 2380 0 1 {name=l143 lab=reached}
C {lab_pin.sym} 920 2350 0 1 {name=l144 lab=vdd}
T {long, limits crowbar} 970 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2550 0 0 {name=M31 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2520 0 1 {name=l145 lab=reached}
C {lab_pin.sym} 880 2550 0 0 {name=l146 lab=below}
C {lab_pin.sym} 920 2580 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 920 2550 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2550 0 0 {name=M32 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2520 0 1 {name=l149 lab=compare}
C {lab_pin.sym} 280 2550 0 0 {name=l150 lab=pd}
C {lab_pin.sym} 320 2580 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 2550 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2550 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2520 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 580 2550 0 0 {name=l154 lab=pd_b}
C {lab_pin.sym} 620 2580 0 1 {name=l155 lab=below}
C {lab_pin.sym} 620 2550 0 1 {name=l156 lab=vdd}
T {reached goes high once vc is within 14 to 20 mV below the replica level
(3:2 pair). The driver sinks only its bias, so detector
ripple can hold vc above the replica but never below it. A window that also
checked the upper side could therefore hold the preset for ever.
The pair wells are tied to vdd. Tied to the tail, they coupled the fall of
the replica level at release into the tail and tripped the comparator.} 200 2660 0 0 0.2 0.2 {}
T {----------------------------------------
Preset latch
----------------------------------------} 1400 1750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1950 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1380 1950 0 0 {name=l158 lab=pd_b}
C {lab_pin.sym} 1420 1980 0 1 {name=l159 lab=pd}
C {lab_pin.sym} 1420 1950 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2150 0 0 {name=M35 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2120 0 1 {name=l161 lab=pd}
C {lab_pin.sym} 1380 2150 0 0 {name=l162 lab=pd_b}
C {lab_pin.sym} 1420 2180 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1420 2150 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1950 0 0 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1920 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1680 1950 0 0 {name=l166 lab=pd_b}
C {lab_pin.sym} 1720 1980 0 1 {name=l167 lab=hold}
C {lab_pin.sym} 1720 1950 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1950 0 0 {name=M37 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1920 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1980 1950 0 0 {name=l170 lab=ready}
C {lab_pin.sym} 2020 1980 0 1 {name=l171 lab=hold}
C {lab_pin.sym} 2020 1950 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1950 0 0 {name=M38 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1920 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2280 1950 0 0 {name=l174 lab=clk_ok}
C {lab_pin.sym} 2320 1980 0 1 {name=l175 lab=hold}
C {lab_pin.sym} 2320 1950 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1950 0 0 {name=M39 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1920 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2580 1950 0 0 {name=l178 lab=reached}
C {lab_pin.sym} 2620 1980 0 1 {name=l179 lab=set_pullup}
C {lab_pin.sym} 2620 1950 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2150 0 0 {name=M40 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2120 0 1 {name=l181 lab=set_pullup}
C {lab_pin.sym} 2580 2150 0 0 {name=l182 lab=run}
C {lab_pin.sym} 2620 2180 0 1 {name=l183 lab=hold}
C {lab_pin.sym} 2620 2150 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2150 0 0 {name=M41 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2120 0 1 {name=l185 lab=hold}
C {lab_pin.sym} 1680 2150 0 0 {name=l186 lab=pd_b}
C {lab_pin.sym} 1720 2180 0 1 {name=l187 lab=stack_1}
C {lab_pin.sym} 1720 2150 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2350 0 0 {name=M42 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2320 0 1 {name=l189 lab=stack_1}
C {lab_pin.sym} 1680 2350 0 0 {name=l190 lab=ready}
C {lab_pin.sym} 1720 2380 0 1 {name=l191 lab=stack_2}
C {lab_pin.sym} 1720 2350 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2550 0 0 {name=M43 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2520 0 1 {name=l193 lab=stack_2}
C {lab_pin.sym} 1680 2550 0 0 {name=l194 lab=clk_ok}
C {lab_pin.sym} 1720 2580 0 1 {name=l195 lab=stack_3}
C {lab_pin.sym} 1720 2550 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2750 0 0 {name=M44 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2720 0 1 {name=l197 lab=stack_3}
C {lab_pin.sym} 1980 2750 0 0 {name=l198 lab=reached}
C {lab_pin.sym} 2020 2780 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2020 2750 0 1 {name=l200 lab=vss}
T {set} 2070 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2750 0 0 {name=M45 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2720 0 1 {name=l201 lab=stack_3}
C {lab_pin.sym} 2280 2750 0 0 {name=l202 lab=run}
C {lab_pin.sym} 2320 2780 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2320 2750 0 1 {name=l204 lab=vss}
T {keep} 2370 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1950 0 0 {name=M46 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1920 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2880 1950 0 0 {name=l206 lab=hold}
C {lab_pin.sym} 2920 1980 0 1 {name=l207 lab=run}
C {lab_pin.sym} 2920 1950 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2150 0 0 {name=M47 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2120 0 1 {name=l209 lab=run}
C {lab_pin.sym} 2880 2150 0 0 {name=l210 lab=hold}
C {lab_pin.sym} 2920 2180 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2920 2150 0 1 {name=l212 lab=vss}
T {hold = not(pd_b and ready and clk_ok and (reached or run))} 1400 2860 0 0 0.2 0.2 {}
T {Ripple capacitor hold while the clock is stalled} 300 3010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3100 0 0 {name=M48 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3070 0 1 {name=l400 lab=hold_tail}
C {lab_pin.sym} 280 3100 0 0 {name=l401 lab=vbn}
C {lab_pin.sym} 320 3130 0 1 {name=l402 lab=vss}
C {lab_pin.sym} 320 3100 0 1 {name=l403 lab=vss}
T {four bias units, fast to absorb the detector} 240 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 3100 0 0 {name=M49 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3070 0 1 {name=l404 lab=hold_source}
C {lab_pin.sym} 540 3100 0 0 {name=l405 lab=hold_iin}
C {lab_pin.sym} 580 3130 0 1 {name=l406 lab=hold_tail}
C {lab_pin.sym} 580 3100 0 1 {name=l407 lab=vss}
T {on while stalled} 500 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 3100 0 0 {name=M50 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3070 0 1 {name=l408 lab=hold_mirror}
C {lab_pin.sym} 800 3100 0 0 {name=l409 lab=vc}
C {lab_pin.sym} 840 3130 0 1 {name=l410 lab=hold_source}
C {lab_pin.sym} 840 3100 0 1 {name=l411 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3100 0 0 {name=M51 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3070 0 1 {name=l412 lab=iin}
C {lab_pin.sym} 1060 3100 0 0 {name=l413 lab=iin}
C {lab_pin.sym} 1100 3130 0 1 {name=l414 lab=hold_source}
C {lab_pin.sym} 1100 3100 0 1 {name=l415 lab=vss}
T {unity feedback} 1020 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 3100 0 0 {name=M52 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3130 0 1 {name=l416 lab=hold_mirror}
C {lab_pin.sym} 1320 3100 0 0 {name=l417 lab=hold_mirror}
C {lab_pin.sym} 1360 3070 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} 1360 3100 0 1 {name=l419 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3100 0 0 {name=M53 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3130 0 1 {name=l420 lab=iin}
C {lab_pin.sym} 1580 3100 0 0 {name=l421 lab=hold_mirror}
C {lab_pin.sym} 1620 3070 0 1 {name=l422 lab=vdd}
C {lab_pin.sym} 1620 3100 0 1 {name=l423 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 3100 0 0 {name=M54 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 3130 0 1 {name=l424 lab=hold_mirror}
C {lab_pin.sym} 1840 3100 0 0 {name=l425 lab=hold_iin}
C {lab_pin.sym} 1880 3070 0 1 {name=l426 lab=vdd}
C {lab_pin.sym} 1880 3100 0 1 {name=l427 lab=vdd}
T {off while running} 1800 3150 0 0 0.2 0.2 {}
T {More wire loads} 300 3400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 3490 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 3460 0 1 {name=l428 lab=pd}
C {lab_pin.sym} 300 3520 0 1 {name=l429 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 3490 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 3460 0 1 {name=l430 lab=hold}
C {lab_pin.sym} 560 3520 0 1 {name=l431 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 3490 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 820 3460 0 1 {name=l432 lab=run}
C {lab_pin.sym} 820 3520 0 1 {name=l433 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3490 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 3460 0 1 {name=l434 lab=reached}
C {lab_pin.sym} 1080 3520 0 1 {name=l435 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 3490 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1340 3460 0 1 {name=l436 lab=below}
C {lab_pin.sym} 1340 3520 0 1 {name=l437 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3490 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 3460 0 1 {name=l438 lab=compare}
C {lab_pin.sym} 1600 3520 0 1 {name=l439 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 3490 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1860 3460 0 1 {name=l440 lab=set_pullup}
C {lab_pin.sym} 1860 3520 0 1 {name=l441 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 3490 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2120 3460 0 1 {name=l442 lab=stack_1}
C {lab_pin.sym} 2120 3520 0 1 {name=l443 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2380 3490 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2380 3460 0 1 {name=l444 lab=stack_2}
C {lab_pin.sym} 2380 3520 0 1 {name=l445 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 3490 0 0 {name=C18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 3460 0 1 {name=l446 lab=stack_3}
C {lab_pin.sym} 2640 3520 0 1 {name=l447 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3750 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 3720 0 1 {name=l448 lab=mirror}
C {lab_pin.sym} 300 3780 0 1 {name=l449 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 3750 0 0 {name=C20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 3720 0 1 {name=l450 lab=tail}
C {lab_pin.sym} 560 3780 0 1 {name=l451 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 3750 0 0 {name=C21 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 820 3720 0 1 {name=l452 lab=degeneration}
C {lab_pin.sym} 820 3780 0 1 {name=l453 lab=vss}
T {While refdrv flags a stalled clock, and for about 1 us after the clock returns,
the unity buffer M48 to M54 holds iin at vc. It takes up the charge that the
detector delivers between the missing edge and the flag, and while the master
restarts from a zero reference, which would otherwise pass through R1 into the
loop capacitor. The extension is a bias-current ramp, so it spreads with the
corners, and only its lower end matters.} 300 4050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 3100 0 0 {name=M55 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 3130 0 1 {name=l500 lab=extend_n}
C {lab_pin.sym} 2100 3100 0 0 {name=l501 lab=vbp}
C {lab_pin.sym} 2140 3070 0 1 {name=l502 lab=vdd}
C {lab_pin.sym} 2140 3100 0 1 {name=l503 lab=vdd}
T {quarter unit} 2060 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 3100 0 0 {name=M56 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 3070 0 1 {name=l504 lab=extend_n}
C {lab_pin.sym} 2360 3100 0 0 {name=l505 lab=stall}
C {lab_pin.sym} 2400 3130 0 1 {name=l506 lab=vss}
C {lab_pin.sym} 2400 3100 0 1 {name=l507 lab=vss}
T {restarts the ramp} 2320 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 3100 0 0 {name=M57 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 3130 0 1 {name=l508 lab=extend_n}
C {lab_pin.sym} 2620 3100 0 0 {name=l509 lab=pd_b}
C {lab_pin.sym} 2660 3070 0 1 {name=l510 lab=vdd}
C {lab_pin.sym} 2660 3100 0 1 {name=l511 lab=vdd}
T {idle high} 2580 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 3100 0 0 {name=M58 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 3130 0 1 {name=l512 lab=hold_iin}
C {lab_pin.sym} 2880 3100 0 0 {name=l513 lab=extend_n}
C {lab_pin.sym} 2920 3070 0 1 {name=l514 lab=vdd}
C {lab_pin.sym} 2920 3100 0 1 {name=l515 lab=vdd}
T {long, limits crowbar} 2840 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 3100 0 0 {name=M59 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 3070 0 1 {name=l516 lab=hold_iin}
C {lab_pin.sym} 3140 3100 0 0 {name=l517 lab=extend_n}
C {lab_pin.sym} 3180 3130 0 1 {name=l518 lab=vss}
C {lab_pin.sym} 3180 3100 0 1 {name=l519 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3420 3100 0 0 {name=C22 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3420 3070 0 1 {name=l520 lab=extend_n}
C {lab_pin.sym} 3420 3130 0 1 {name=l521 lab=vss}
T {0.43 pF, about 1 us} 3490 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3680 3100 0 0 {name=C23 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3680 3070 0 1 {name=l522 lab=hold_iin}
C {lab_pin.sym} 3680 3130 0 1 {name=l523 lab=vss}

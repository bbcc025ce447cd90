v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
cap_array.sch   Integrating capacitors of the slave and the master
-----------------------------------------------------------------------} 0 -250 0 0 0.4 0.4 {}
T {Every capacitor is the same 4.77 um unit cap_cmim, so the master-to-slave
ratio is a ratio of unit counts. Counts are per side. The slave's counts leave
room for the cells, the cmfb, the clamp and, on node 3, 200 fF of output load.
The master's counts are centred on the slave gain at 2 MHz of the extracted
cells at the typical corner; one unit on one master node moves that gain by
about 0.2 dB. The layout holds dummy units round the array and in the places
of the second bank, with both plates on vss; they are not drawn here.} 0 -170 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=n1p}
C {iopin.sym} 0 30 0 0 {name=p2 lab=n1n}
C {iopin.sym} 0 60 0 0 {name=p3 lab=n2p}
C {iopin.sym} 0 90 0 0 {name=p4 lab=n2n}
C {iopin.sym} 0 120 0 0 {name=p5 lab=n3p}
C {iopin.sym} 0 150 0 0 {name=p6 lab=n3n}
C {iopin.sym} 0 180 0 0 {name=p7 lab=ap}
C {iopin.sym} 0 210 0 0 {name=p8 lab=an}
C {iopin.sym} 0 240 0 0 {name=p9 lab=bp}
C {iopin.sym} 0 270 0 0 {name=p10 lab=bn}
C {iopin.sym} 0 300 0 0 {name=p11 lab=vss}

T {Slave node 1} 200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 120 0 0 {name=C1P[40:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 lab=n1p}
C {lab_pin.sym} 220 150 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 120 0 0 {name=C1N[40:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l3 lab=n1n}
C {lab_pin.sym} 420 150 0 0 {name=l4 lab=vss}
T {41 units} 260 150 0 0 0.2 0.2 {}

T {Slave node 2} 200 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 320 0 0 {name=C2P[82:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l5 lab=n2p}
C {lab_pin.sym} 220 350 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=C2N[82:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l7 lab=n2n}
C {lab_pin.sym} 420 350 0 0 {name=l8 lab=vss}
T {83 units} 260 350 0 0 0.2 0.2 {}

T {Slave node 3} 200 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 520 0 0 {name=C3P[34:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l9 lab=n3p}
C {lab_pin.sym} 220 550 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=C3N[34:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l11 lab=n3n}
C {lab_pin.sym} 420 550 0 0 {name=l12 lab=vss}
T {35 units} 260 550 0 0 0.2 0.2 {}

T {Bridge} 200 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 720 0 0 {name=CXP[1:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l13 lab=n1p}
C {lab_pin.sym} 220 750 0 0 {name=l14 lab=n3p}
C {sg13g2_pr/cap_cmim.sym} 420 720 0 0 {name=CXN[1:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l15 lab=n1n}
C {lab_pin.sym} 420 750 0 0 {name=l16 lab=n3n}
T {2 units, zero near 7 MHz} 260 750 0 0 0.2 0.2 {}

T {Master node A} 700 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 720 120 0 0 {name=CAP[36:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 720 150 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 120 0 0 {name=CAN[36:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l19 lab=an}
C {lab_pin.sym} 920 150 0 0 {name=l20 lab=vss}
T {37 units} 760 150 0 0 0.2 0.2 {}

T {Master node B} 700 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 720 320 0 0 {name=CBP[34:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l21 lab=bp}
C {lab_pin.sym} 720 350 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 320 0 0 {name=CBN[34:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l23 lab=bn}
C {lab_pin.sym} 920 350 0 0 {name=l24 lab=vss}
T {35 units} 760 350 0 0 0.2 0.2 {}

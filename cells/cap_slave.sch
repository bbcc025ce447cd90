v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
cap_slave.sch   Integrating capacitors of the slave ladder
-----------------------------------------------------------------------} 0 -250 0 0 0.4 0.4 {}
T {Every capacitor is the 4.77 um unit cap_cmim of cap_master, so the
master-to-slave ratio is a ratio of unit counts. Counts are per side and
leave room for the cells, the cmfb, the clamp and, on node 3, 200 fF
of output load.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=n1p}
C {iopin.sym} 0 30 0 0 {name=p2 lab=n1n}
C {iopin.sym} 0 60 0 0 {name=p3 lab=n2p}
C {iopin.sym} 0 90 0 0 {name=p4 lab=n2n}
C {iopin.sym} 0 120 0 0 {name=p5 lab=n3p}
C {iopin.sym} 0 150 0 0 {name=p6 lab=n3n}
C {iopin.sym} 0 180 0 0 {name=p7 lab=vss}

T {Node 1} 200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 120 0 0 {name=C1P[40:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 lab=n1p}
C {lab_pin.sym} 220 150 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 120 0 0 {name=C1N[40:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l3 lab=n1n}
C {lab_pin.sym} 420 150 0 0 {name=l4 lab=vss}
T {41 units} 260 150 0 0 0.2 0.2 {}

T {Node 2} 200 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 320 0 0 {name=C2P[82:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l5 lab=n2p}
C {lab_pin.sym} 220 350 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=C2N[82:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l7 lab=n2n}
C {lab_pin.sym} 420 350 0 0 {name=l8 lab=vss}
T {83 units} 260 350 0 0 0.2 0.2 {}

T {Node 3} 200 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 520 0 0 {name=C3P[34:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l9 lab=n3p}
C {lab_pin.sym} 220 550 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=C3N[34:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l11 lab=n3n}
C {lab_pin.sym} 420 550 0 0 {name=l12 lab=vss}
T {35 units} 260 550 0 0 0.2 0.2 {}

T {Bridge} 200 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 720 0 0 {name=CBP[1:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l13 lab=n1p}
C {lab_pin.sym} 220 750 0 0 {name=l14 lab=n3p}
C {sg13g2_pr/cap_cmim.sym} 420 720 0 0 {name=CBN[1:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l15 lab=n1n}
C {lab_pin.sym} 420 750 0 0 {name=l16 lab=n3n}
T {2 units, zero near 7 MHz} 260 750 0 0 0.2 0.2 {}

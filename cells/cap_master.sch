v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
cap_master.sch   Integrating capacitors of the master biquad
-----------------------------------------------------------------------} 0 -250 0 0 0.4 0.4 {}
T {The unit is that of cap_slave. With the slave's counts, the count is
centred on the slave gain at 2 MHz of the extracted cells at the typical corner,
which takes up the cells' excess phase. One unit on one node moves that
gain by about 0.2 dB.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=ap}
C {iopin.sym} 0 30 0 0 {name=p2 lab=an}
C {iopin.sym} 0 60 0 0 {name=p3 lab=bp}
C {iopin.sym} 0 90 0 0 {name=p4 lab=bn}
C {iopin.sym} 0 120 0 0 {name=p5 lab=vss}

T {Node A} 200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 120 0 0 {name=CAP[36:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 lab=ap}
C {lab_pin.sym} 220 150 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 120 0 0 {name=CAN[36:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l3 lab=an}
C {lab_pin.sym} 420 150 0 0 {name=l4 lab=vss}
T {37 units} 260 150 0 0 0.2 0.2 {}

T {Node B} 200 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 320 0 0 {name=CBP[35:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l5 lab=bp}
C {lab_pin.sym} 220 350 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=CBN[35:0] model=cap_cmim w=4.77e-6 l=4.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l7 lab=bn}
C {lab_pin.sym} 420 350 0 0 {name=l8 lab=vss}
T {36 units} 260 350 0 0 0.2 0.2 {}

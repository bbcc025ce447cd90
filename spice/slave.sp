* ---------------------------------------------------------------------------
* slave.sp   Third-order inverse-Chebyshev leapfrog ladder
* ---------------------------------------------------------------------------
* Node 1 and node 3 are the shunt capacitors of the doubly terminated
* prototype, node 2 the inductor current. Every cell is the same gm_cell.

.subckt slave inp inn outp outn n1p n1n n2p n2n vcm vtune ready vbn vbp vdd vss

* Input, 2G for 0 dB passband gain
xin1  inp inn n1p n1n cm1 vtune vbn vbp vdd vss gm_cell
xin2  inp inn n1p n1n cm1 vtune vbn vbp vdd vss gm_cell

* Node 1
xrs   n1p n1n n1n n1p cm1 vtune vbn vbp vdd vss gm_cell
xl21  n2p n2n n1n n1p cm1 vtune vbn vbp vdd vss gm_cell

* Node 2
xl12  n1p n1n n2p n2n cm2 vtune vbn vbp vdd vss gm_cell
xl32  outp outn n2n n2p cm2 vtune vbn vbp vdd vss gm_cell

* Node 3
xl23  n2p n2n outp outn cm3 vtune vbn vbp vdd vss gm_cell
xrl   outp outn outn outp cm3 vtune vbn vbp vdd vss gm_cell

* Common-mode feedback
xcm1  n1p n1n vcm cm1 ready vbn vbp vdd vss cmfb
xcm2  n2p n2n vcm cm2 ready vbn vbp vdd vss cmfb
xcm3  outp outn vcm cm3 ready vbn vbp vdd vss cmfb

* Node clamps
xclp1 n1p n1n vbn vbp vdd vss clamp
xclp2 n2p n2n vbn vbp vdd vss clamp
xclp3 outp outn vbn vbp vdd vss clamp

.ends slave

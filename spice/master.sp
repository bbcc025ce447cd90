* ---------------------------------------------------------------------------
* master.sp   Q = 1 biquad of gm_cells for the tuning loop
* ---------------------------------------------------------------------------
* The LP output lags the input by 90 degrees when G/C matches the slave's
* 2.00 MHz cutoff. Node A integrates the input, node B is the LP output.

.subckt master refp refn lpp lpn ap an vcm vtune ready vbn vbp vdd vss

* Node A
xin   refp refn ap an cma vtune vbn vbp vdd vss gm_cell
xdamp ap an an ap cma vtune vbn vbp vdd vss gm_cell
xfb   lpp lpn an ap cma vtune vbn vbp vdd vss gm_cell

* Node B
xlp   ap an lpp lpn cmb vtune vbn vbp vdd vss gm_cell

* Common-mode feedback
xcma  ap an vcm cma ready vbn vbp vdd vss cmfb
xcmb  lpp lpn vcm cmb ready vbn vbp vdd vss cmfb

* Node clamps
* Matching loads for the slave's clamps. They stay off at the reference swing.
xclpa ap an vbn vbp vdd vss clamp
xclpb lpp lpn vbn vbp vdd vss clamp

.ends master

* ---------------------------------------------------------------------------
* dintaf.sp   Tuned gm-C lowpass macro, top level
* ---------------------------------------------------------------------------

.subckt dintaf inp inn outp outn clk_ref pd vdd vss

* Pin routes
* Without their wire load the pd and clk_ref pins are bare gate nodes behind the
* source resistance, and the kit's MOS models stopped there at clock edges with
* "timestep too small" (sf, 3.3 V, 27 C).
xwpd    pd      vss cparasitic C=20f
xwclk   clk_ref vss cparasitic C=20f

* Supply straps
* Estimated TopMetal1 straps at 20 mohm per square from the vdd pin to each
* section, 10 um wide (tuning, master) and 20 um wide (slave). G moves
* 0.69 % per mV of vdd between the tuning diode and a cell's mirror, so the
* drops of the master and the slave must stay within 0.3 mV of the tuning
* section's. The slave's 0.58 mA makes 0.18 mV.
rvtune  vdd vdd_tune   0.3
rvmast  vdd vdd_master 0.3
rvslave vdd vdd_slave  0.3

* Bias and reference clock
xbias   pd pd_b ready vcm vbn vbp vdd_tune vss bias
xref    clk_ref pd_b ready vcm vbn vbp lo lo_b refp refn clk_ok stall vdd_tune vss refdrv

* Tuning loop
xmaster refp refn lpp lpn ap an vcm vtune ready vbn vbp vdd_master vss master
xtune   lo lo_b lpp lpn pd_b ready clk_ok stall vc vtune vbn vbp vdd_tune vss tune

* Signal path
xslave  inp inn outp outn n1p n1n n2p n2n vcm vtune ready vbn vbp vdd_slave vss slave

* Integrating capacitors of slave and master
xcap    n1p n1n n2p n2n outp outn ap an lpp lpn vss cap_array

.ends dintaf

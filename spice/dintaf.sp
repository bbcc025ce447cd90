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

* Bias and reference clock
xbias   pd pd_b ready vcm vbn vbp vdd vss bias
xref    clk_ref pd_b vcm vbn vbp lo lo_b refp refn clk_ok stall vdd vss refdrv

* Tuning loop
xmaster refp refn lpp lpn ap an vcm vtune ready vbn vbp vdd vss master
xtune   lo lo_b lpp lpn pd_b ready clk_ok stall vc vtune vbn vbp vdd vss tune

* Signal path
xslave  inp inn outp outn n1p n1n n2p n2n vcm vtune ready vbn vbp vdd vss slave

* Integrating capacitors of slave and master
xcap    n1p n1n n2p n2n outp outn ap an lpp lpn vss cap_array

.ends dintaf

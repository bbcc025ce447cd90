* ---------------------------------------------------------------------------
* tune.sp   Phase detector and loop filter of the tuning loop
* ---------------------------------------------------------------------------

.subckt tune lo lo_b rfp rfn pd_b ready clk_ok stall vc vtune vbn vbp vdd vss
xpd  lo lo_b rfp rfn iin vbn vbp vdd vss phase_detect
xvi  iin vc pd_b ready clk_ok stall vtune vbn vbp vdd vss tune_vi
.ends tune

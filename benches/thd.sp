Harmonic distortion of a 500 kHz tone at 200 mVpp output
* ---------------------------------------------------------------------------
* thd.sp   THD of the locked slave at 200 mVpp output
* ---------------------------------------------------------------------------
* The tone enters at 20 us, after lock, and the last 10 us (five tone
* periods, twenty clock periods) are written for the DFT.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlists/gm_cell.spice
.include build/netlists/cmfb.spice
.include build/netlists/bias.spice
.include build/netlists/refdrv.spice
.include build/netlists/phase_detect.spice
.include build/netlists/tune_vi.spice
.include spice/slave.sp
.include spice/master.sp
.include spice/tune.sp
.include spice/dintaf.sp

.param vcm = 1.45
.param tprobe = 20u
.param amplitude = 0.105

* ---------------------------------------------------------------------------
* Supply, power-down and clock
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vpd   pd_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd   pd_src pd 1k
vclk  clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk  clk_src clk_ref 200

* ---------------------------------------------------------------------------
* Tone
* ---------------------------------------------------------------------------
* 105 mV peak differential gives a little over 200 mVpp at the output.
bsig  sig 0 v = (time > {tprobe}) * {amplitude} * sin(2*pi*500e3*(time-{tprobe}))
esp   sp_src 0 vol = 'vcm + 0.5 * v(sig)'
esn   sn_src 0 vol = 'vcm - 0.5 * v(sig)'
rsp   sp_src inp 1k
rsn   sn_src inn 1k

* ---------------------------------------------------------------------------
* Macro and load
* ---------------------------------------------------------------------------
xdut  inp inn outp outn clk_ref pd vdd 0 dintaf
clp   outp 0 200f
cln   outn 0 200f

* The run starts from zero volts with pd high, which defines every node,
* because the operating point of the whole macro does not converge.
.tran 5n 35u 25u 5n uic

.control
set num_threads=1
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
linearize vout
wrdata thd.txt vout
.endc
.end

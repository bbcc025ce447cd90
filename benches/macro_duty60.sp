Locked slave gain at 2 MHz with a 60 % duty reference clock
* ---------------------------------------------------------------------------
* macro_duty60.sp   Macro bench with clk_ref high for 60 % of its period
* ---------------------------------------------------------------------------
* Only the clock's high time differs from macro.sp, 300 ns of 500 ns
* between the 50 % points of its 2 ns edges.
*
* The macro wakes from power-down at 1 us with the clock running. Probe
* tones enter at 20 us, at least three loop time constants after the
* settling time of the wake bench, and the last 10 us are written for the
* DFT. The tone list is the one in macro_post.py. Steps of at most 5 ns
* keep 40 MHz within a few tenths of a dB.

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

.param tprobe = 20u
.param probe = 10m
.param vcm = 1.45

* ---------------------------------------------------------------------------
* Supply, power-down and clock
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vpd   pd_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd   pd_src pd 1k
vclk  clk_src 0 pulse(0 {vdd} 0 2n 2n 298n 500n)
rclk  clk_src clk_ref 200

* ---------------------------------------------------------------------------
* Probe tones
* ---------------------------------------------------------------------------
* Schroeder phases keep the crest of the 15 tones near 0.1 V differential.
bsig  sig 0 v = (time > {tprobe}) * {probe} * (
+ sin(2*pi*200000*(time-{tprobe})+0.0000)
+ + sin(2*pi*2e+06*(time-{tprobe})+0.2094)
+ + sin(2*pi*7e+06*(time-{tprobe})+0.8378)
+ + sin(2*pi*8e+06*(time-{tprobe})+1.8850)
+ + sin(2*pi*9e+06*(time-{tprobe})+3.3510)
+ + sin(2*pi*1e+07*(time-{tprobe})+5.2360)
+ + sin(2*pi*1.1e+07*(time-{tprobe})+1.2566)
+ + sin(2*pi*1.2e+07*(time-{tprobe})+3.9794)
+ + sin(2*pi*1.4e+07*(time-{tprobe})+0.8378)
+ + sin(2*pi*1.6e+07*(time-{tprobe})+4.3982)
+ + sin(2*pi*2e+07*(time-{tprobe})+2.0944)
+ + sin(2*pi*2.5e+07*(time-{tprobe})+0.2094)
+ + sin(2*pi*3e+07*(time-{tprobe})+5.0265)
+ + sin(2*pi*3.5e+07*(time-{tprobe})+3.9794)
+ + sin(2*pi*4e+07*(time-{tprobe})+3.3510) )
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
.tran 2.5n 40u 30u 5n uic

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.refp) v(xdut.refn) v(xdut.lpp) v(xdut.lpn) v(xdut.vc)
run
set wr_singlescale
set wr_vecnames
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vref = v(xdut.refp) - v(xdut.refn)
let vlp = v(xdut.lpp) - v(xdut.lpn)
let vc = v(xdut.vc)
linearize vin vout vref vlp vc
wrdata macro.txt vin vout
wrdata lock.txt vref vlp vc
.endc
.end

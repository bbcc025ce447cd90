Overload recovery and locked gain after an in-band burst
* ---------------------------------------------------------------------------
* overload.sp   Node recovery after a 1 V burst, then locked gain
* ---------------------------------------------------------------------------
* The macro wakes at 1 us with the clock running. The burst starts at
* 16 us, past the slowest wake settling seen (about 13 us at ss_cold), and
* lasts three whole periods, so it ends on a zero crossing at 22 us. The
* slave is left alone until 26 us, which is the recovery window of
* overload_post.py, and the probe tones of macro.sp then enter for the
* gain, taken over the last 5 us. Their list is the one in macro_post.py.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlists/gm_cell.spice
.include build/netlists/cmfb.spice
.include build/netlists/clamp.spice
.include build/netlists/cap_array.spice
.include build/netlists/bias.spice
.include build/netlists/refdrv.spice
.include build/netlists/phase_detect.spice
.include build/netlists/tune_vi.spice
.include spice/slave.sp
.include spice/master.sp
.include spice/tune.sp
.include spice/dintaf.sp

.param vcm    = 1.45
.param tburst = 16u
.param tquiet = 22u
.param tprobe = 26u
.param burst  = 1.0
.param probe  = 10m

* ---------------------------------------------------------------------------
* Supply, power-down and clock
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vpd   pd_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd   pd_src pd 1k
vclk  clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk  clk_src clk_ref 200

* ---------------------------------------------------------------------------
* Burst and probe tones
* ---------------------------------------------------------------------------
bburst blast 0 v = (time > {tburst}) * (time < {tquiet}) * {burst} * sin(2*pi*500e3*(time-{tburst}))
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
esp   sp_src 0 vol = 'vcm + 0.5 * (v(blast) + v(sig))'
esn   sn_src 0 vol = 'vcm - 0.5 * (v(blast) + v(sig))'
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
.tran 2.5n 35u 14u 5n uic

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)
run
set wr_singlescale
set wr_vecnames
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let node1 = v(xdut.n1p) - v(xdut.n1n)
let node2 = v(xdut.n2p) - v(xdut.n2n)
linearize vin vout node1 node2
wrdata overload.txt vin vout node1 node2
echo "burst_start 16e-6" > overload_meta.txt
echo "burst_end 22e-6" >> overload_meta.txt
echo "probe_start 26e-6" >> overload_meta.txt
.endc
.end

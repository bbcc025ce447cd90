Locked slave gain at 2 MHz and stopband attenuation
* ---------------------------------------------------------------------------
* macro.sp   Locked gain and attenuation of the whole macro
* ---------------------------------------------------------------------------
* The macro wakes from power-down at 1 us with the clock running, and the
* probe tones run from the release. The run stops 5 us after the lock has
* settled, and those 5 us (one period of 200 kHz) are written for the DFT.
* The tone list is the one in macro_post.py. Steps of at most 5 ns keep
* 40 MHz within a few tenths of a dB.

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

.param tprobe = 1u
.param probe = 10m
.param vcm = 1.45

* ---------------------------------------------------------------------------
* Supply, power-down and clock
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vpd   pd_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd   pd_src pd 1k
vclk  clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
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
* because the operating point of the whole macro does not converge. 60 us
* is only a bound; the lock wait below ends the run.
.tran 2.5n 60u 0 5n uic

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.refp) v(xdut.refn) v(xdut.lpp) v(xdut.lpn) v(xdut.vc)

* Lock wait
* vc is averaged over two reference periods, so that its ripple drops out.
* The lock has settled once three such means 1.5 us apart agree within
* 0.2 mV, so that a loop ringing through its final value is not taken
* as settled. A run that never settles stops at 50 us, and the post script
* then finds it unlocked or drifting. The means start at values that fail,
* because a failed meas keeps its old value, and print nothing.
let window = 5u
stop when time > 8u
run
let settled = 0
while settled eq 0
  let t_now = time[length(time) - 1]
  let t_then = t_now - 4u
  let t_then_end = t_now - 3u
  let t_now_start = t_now - 1u
  let t_mid = t_now - 2.5u
  let t_mid_end = t_now - 1.5u
  let vc_then = -1
  let vc_now = 1
  let vc_mid = 0
  meas tran vc_then avg v(xdut.vc) from=$&t_then to=$&t_then_end > /dev/null
  meas tran vc_now avg v(xdut.vc) from=$&t_now_start to=$&t_now > /dev/null
  meas tran vc_mid avg v(xdut.vc) from=$&t_mid to=$&t_mid_end > /dev/null
  if abs(vc_now - vc_then) lt 0.2m
    if abs(vc_mid - vc_then) lt 0.2m
      if abs(vc_now - vc_mid) lt 0.2m
        let settled = 1
      end
    end
  end
  if t_now gt 50u
    let settled = 2
  end
  if settled eq 0
    delete all
    let t_next = t_now + 1u
    stop when time > $&t_next
    resume
  end
end

* DFT window
delete all
let t_end = t_now + window + 10n
stop when time > $&t_end
resume

* Records of the last window and a little more, on the 2.5 ns grid
let first = floor((t_now - 0.5u) / 2.5n)
let last = floor((time[length(time) - 1]) / 2.5n) - 1
set first = "$&first"
set last = "$&last"
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vref = v(xdut.refp) - v(xdut.refn)
let vlp = v(xdut.lpp) - v(xdut.lpn)
let vc = v(xdut.vc)
linearize vin vout vref vlp vc
set grid = $curplot
setplot new
let time = {$grid}.time[$first, $last]
let vin = {$grid}.vin[$first, $last]
let vout = {$grid}.vout[$first, $last]
let vref = {$grid}.vref[$first, $last]
let vlp = {$grid}.vlp[$first, $last]
let vc = {$grid}.vc[$first, $last]
setscale time
set wr_singlescale
set wr_vecnames
wrdata macro.txt vin vout
wrdata lock.txt vref vlp vc
.endc
.end

Settling of the loop capacitor after power-on with pd low
* ---------------------------------------------------------------------------
* power_on.sp   Loop settling after a supply ramp with pd low
* ---------------------------------------------------------------------------
* The supply ramps from zero to its full value in 10 us with pd held low
* and the clock running from the start, as on a board that powers the
* macro up enabled. The settling time is taken from the end of the ramp.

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

* ---------------------------------------------------------------------------
* Supply, power-down and clock
* ---------------------------------------------------------------------------
vdd   vdd 0 pwl(0 0 10u {vdd})
vpd   pd_src 0 0
rpd   pd_src pd 1k
* The clock driver runs from its own full supply from the start.
vclk  clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk  clk_src clk_ref 200

* Inputs idle at the common mode
vsp   sp_src 0 {vcm}
vsn   sn_src 0 {vcm}
rsp   sp_src inp 1k
rsn   sn_src inn 1k

* ---------------------------------------------------------------------------
* Macro and load
* ---------------------------------------------------------------------------
xdut  inp inn outp outn clk_ref pd vdd 0 dintaf
clp   outp 0 200f
cln   outn 0 200f

* The run starts from zero volts on every node, the supply too.
* The 2 ns output grid places the reference edges within 1 degree for
* the lock check of the post script. 60 us is only a bound; the lock wait
* below ends the run.
.tran 2n 60u 0 10n uic

.control
set num_threads=1
save v(xdut.vc) v(xdut.xtune.xvi.hold) i(vdd) v(xdut.refp) v(xdut.refn) v(xdut.lpp) v(xdut.lpn)

* Lock wait
* vc is averaged over two reference periods, so that its ripple drops out.
* The lock has settled once three such means 1.5 us apart agree within
* 0.2 mV, so that a loop ringing through its final value is not taken
* as settled, and the run goes on for the final window of the post script. A
* run that never settles stops at 55 us, and the post script then finds it
* unlocked or drifting. The means start at values that fail, because a
* failed meas keeps its old value, and print nothing.
stop when time > 17u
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
  if t_now gt 55u
    let settled = 2
  end
  if settled eq 0
    delete all
    let t_next = t_now + 1u
    stop when time > $&t_next
    resume
  end
end
delete all
let t_end = t_now + 3u
stop when time > $&t_end
resume

* End of the preset, the last fall of the hold flag
let preset_end = -1
meas tran preset_end when v(xdut.xtune.xvi.hold)=1.5 fall=last
if preset_end <= 0
  echo "power_on.sp: the preset never ends"
  quit 1
end
echo "release 10e-6" > wake_meta.txt
echo "preset_end $&preset_end" >> wake_meta.txt

* Records from the start, on the 2 ns grid
let last = floor((time[length(time) - 1]) / 2n) - 1
set last = "$&last"
let vc = v(xdut.vc)
let idd = -i(vdd)
let vref = v(xdut.refp) - v(xdut.refn)
let vlp = v(xdut.lpp) - v(xdut.lpn)
linearize vc idd vref vlp
set grid = $curplot
setplot new
let time = {$grid}.time[0, $last]
let vc = {$grid}.vc[0, $last]
let idd = {$grid}.idd[0, $last]
let vref = {$grid}.vref[0, $last]
let vlp = {$grid}.vlp[0, $last]
setscale time
set wr_singlescale
set wr_vecnames
wrdata wake.txt vc idd
wrdata lock.txt vref vlp
.endc
.end

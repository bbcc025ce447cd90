Loop-capacitor hold through two pauses of the reference clock
* ---------------------------------------------------------------------------
* clock_pause.sp   Loop capacitor through short clock pauses
* ---------------------------------------------------------------------------
* The macro wakes at 1 us and locks. At 24 us the clock stays high for
* 1.25 us (four edges missing), and at 37.25 us it stays low for 1.25 us.
* The post script compares vc after each pause with its value before it.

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
* Each pause starts and ends inside a flat half period of the running clock,
* so the clock keeps its 2 ns edges.
vdd   vdd 0 {vdd}
vpd   pd_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd   pd_src pd 1k
vrun  clk_run 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
bclk  clk_src 0 v = (time > 24.1u && time < 25.1u) ? {vdd} :
+                   (time > 37.35u && time < 38.35u) ? 0 : v(clk_run)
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

* The run starts from zero volts with pd high, which defines every node,
* because the operating point of the whole macro does not converge.
.tran 10n 45u 0 10n uic

.control
set num_threads=1
save v(xdut.vc) v(xdut.refp) v(xdut.refn) v(xdut.lpp) v(xdut.lpn)
run

* Last edge before each pause and first edge after it
echo "first_stop 24.0e-6" > pause_meta.txt
echo "first_return 25.25e-6" >> pause_meta.txt
echo "second_stop 37.25e-6" >> pause_meta.txt
echo "second_return 38.5e-6" >> pause_meta.txt

set wr_singlescale
set wr_vecnames
let vc = v(xdut.vc)
let vref = v(xdut.refp) - v(xdut.refn)
let vlp = v(xdut.lpp) - v(xdut.lpn)
linearize vc vref vlp
wrdata pause.txt vc
wrdata lock.txt vref vlp vc
.endc
.end

Supply current in power-down with the clock running
* ---------------------------------------------------------------------------
* pd.sp   Power-down supply current of the whole macro
* ---------------------------------------------------------------------------
* pd is held high from the start and the clock runs throughout. The
* current is averaged over the last 2 us, four whole clock periods.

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

* Supply, power-down and clock
vdd   vdd 0 {vdd}
vpd   pd_src 0 {vdd}
rpd   pd_src pd 1k
vclk  clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk  clk_src clk_ref 200

* Inputs idle at the common mode
vsp   sp_src 0 {vcm}
vsn   sn_src 0 {vcm}
rsp   sp_src inp 1k
rsn   sn_src inn 1k

* Macro and load
xdut  inp inn outp outn clk_ref pd vdd 0 dintaf
clp   outp 0 200f
cln   outn 0 200f

* The run starts from zero volts with pd high, which defines every node,
* because the operating point of the whole macro does not converge.
.tran 1n 5u uic

.control
set num_threads=1
save i(vdd)
run
* The supply source reads a drawn current as negative, so a positive
* start value marks a failed measure.
let ipd = 1
meas tran ipd avg i(vdd) from=3u to=5u
if ipd >= 0
  echo "pd.sp: no supply current measured"
  quit 1
end
let ipd_ua = -1e6 * ipd
echo "ipd_ua = $&ipd_ua"
.endc
.end

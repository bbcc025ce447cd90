Start-up time of the bias reference
* ---------------------------------------------------------------------------
* startup.sp   Start-up time of the bias reference
* ---------------------------------------------------------------------------
.include build/netlists/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* t_release and t_stop are repeated in the control block below.
.param t_release = 2u
.param t_stop    = 10u

* ---------------------------------------------------------------------------
* Supplies and power-down pin
* ---------------------------------------------------------------------------
* The loads have their own supplies, so that vsupply carries the block alone.
vsupply  vdd     0       {vdd}
vground  vss     0       0
vload    vddl    0       {vdd}
vmid     mid     0       {vdd/2}
vpd      pd_in   0       pulse({vdd} 0 {t_release} 2n 2n 1 2)
rpd      pd_in   pd      1k

* ---------------------------------------------------------------------------
* Block under test
* ---------------------------------------------------------------------------
xbias    pd pd_b ready vcm vbn vbp vdd vss bias

* ---------------------------------------------------------------------------
* Macro loads
* ---------------------------------------------------------------------------
* mirror gates, one unit of each measured
xloadn   mid     vbn     0       0       sg13_hv_nmos w=2u l=4u m=159
xunitn   drain_n vbn     0       0       sg13_hv_nmos w=2u l=4u m=1
vmeasn   mid     drain_n 0
xloadp   mid     vbp     vddl    vddl    sg13_hv_pmos w=8u l=2u m=149
xunitp   drain_p vbp     vddl    vddl    sg13_hv_pmos w=8u l=2u m=1
vmeasp   drain_p mid     0

* reference followers
xfollow  follow  vcm     0       vddl    sg13_hv_pmos w=4u l=1u m=10
ifollow  vddl    follow  50u

* pd_b and ready gates
cpd_b    pd_b    0       200f
cready   ready   0       50f

* ---------------------------------------------------------------------------
* Transient and figures
* ---------------------------------------------------------------------------
.tran 2n {t_stop} 0 5n

.control
set num_threads=1
save v(ready) v(vcm) v(vdd) i(vsupply) i(vmeasn) i(vmeasp)
run

let t_release = 2u
let t_stop    = 10u
let half      = v(vdd)[0] / 2
let after     = time gt t_release

* final values over the last microsecond
meas tran iref_final  avg i(vmeasn)  from=9u to=10u
meas tran irefp_final avg i(vmeasp)  from=9u to=10u
meas tran vcm_final   avg v(vcm)     from=9u to=10u
meas tran idd_final   avg i(vsupply) from=9u to=10u
meas tran ipd         avg i(vsupply) from=1u to=2u

* last sample outside the 5 % band, either unit
let outside_n = abs(i(vmeasn) - iref_final) gt 0.05 * abs(iref_final)
let outside_p = abs(i(vmeasp) - irefp_final) gt 0.05 * abs(irefp_final)
let last_n    = vecmax(outside_n * after * time)
let last_p    = vecmax(outside_p * after * time)
let last      = last_n
if last_p gt last_n
  let last = last_p
end

* A unit that carries almost nothing, never leaves its band after release, or
* settles only inside the final window has not started, so start_us is not printed.
let started = 1
if (iref_final lt 0.5u) or (irefp_final lt 0.5u)
  echo "startup: the reference carries no current"
  let started = 0
end
if (last_n le t_release) or (last_p le t_release)
  echo "startup: a unit current never left its band after release"
  let started = 0
end
if last ge t_stop - 1u
  echo "startup: the reference current did not settle"
  let started = 0
end
if started eq 1
  let start_us = (last - t_release) * 1e6
  echo "start_us = $&start_us"
end

* ready crossing half the supply
let ready_at = 0
meas tran ready_at when v(ready)=$&half rise=1 from=2u
if ready_at gt t_release
  let ready_us = (ready_at - t_release) * 1e6
  echo "ready_us = $&ready_us"
end

let iref_ua   = iref_final * 1e6
let iref_p_ua = irefp_final * 1e6
let idd_ua    = -idd_final * 1e6
let ipd_ua    = -ipd * 1e6
echo "vcm_v = $&vcm_final"
echo "iref_ua = $&iref_ua"
echo "iref_p_ua = $&iref_p_ua"
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end

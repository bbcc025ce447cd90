Start-up time of the bias reference after a supply ramp with pd low
* ---------------------------------------------------------------------------
* startup_ramp.sp   Bias start-up on a supply ramp with pd low
* ---------------------------------------------------------------------------
* pd is tied low and the supply ramps from zero in tramp, as on a board
* that powers the macro up enabled. The start-up time is taken from the
* end of the ramp.
.include build/netlists/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param tramp     = 10u
.param t_settle  = 10u
.param t_stop    = {tramp + t_settle}

* ---------------------------------------------------------------------------
* Supplies and power-down pin
* ---------------------------------------------------------------------------
* The loads have their own supplies, so that vsupply carries the block alone.
* They ramp with it, as the macro's mirrors share its rail.
vsupply  vdd     0       pwl(0 0 {tramp} {vdd})
vground  vss     0       0
vload    vddl    0       pwl(0 0 {tramp} {vdd})
vmid     mid     0       pwl(0 0 {tramp} {vdd/2})
rpd      vss     pd      1k

* Ramp time for the control block
vtramp   tramp   0       {tramp}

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
ifollow  vddl    follow  pwl(0 0 {tramp} 50u)

* pd_b and ready gates
cpd_b    pd_b    0       200f
cready   ready   0       50f

* ---------------------------------------------------------------------------
* Transient and figures
* ---------------------------------------------------------------------------
.tran 2n {t_stop} 0 20n

.control
set num_threads=1
save v(ready) v(vcm) v(vdd) i(vsupply) i(vmeasn) i(vmeasp) v(tramp)
run

let t_ramp  = v(tramp)[0]
let t_stop  = time[length(time) - 1]
let t_final = t_stop - 1u
let after   = time gt t_ramp

* final values over the last microsecond
meas tran iref_final  avg i(vmeasn)  from=$&t_final to=$&t_stop
meas tran irefp_final avg i(vmeasp)  from=$&t_final to=$&t_stop
meas tran vcm_final   avg v(vcm)     from=$&t_final to=$&t_stop
meas tran idd_final   avg i(vsupply) from=$&t_final to=$&t_stop

* last sample outside the 5 % band after the ramp, either unit
let outside_n = abs(i(vmeasn) - iref_final) gt 0.05 * abs(iref_final)
let outside_p = abs(i(vmeasp) - irefp_final) gt 0.05 * abs(irefp_final)
let last_n    = vecmax(outside_n * after * time)
let last_p    = vecmax(outside_p * after * time)
let last      = last_n
if last_p gt last_n
  let last = last_p
end

* A unit that carries almost nothing, or settles only inside the final window,
* has not started, so start_us is not printed. A unit already in its band at
* the end of the ramp started during it.
let started = 1
if (iref_final lt 0.5u) or (irefp_final lt 0.5u)
  echo "startup_ramp: the reference carries no current"
  let started = 0
end
if last ge t_final
  echo "startup_ramp: the reference current did not settle"
  let started = 0
end
if started eq 1
  let start_us = 0
  if last gt t_ramp
    let start_us = (last - t_ramp) * 1e6
  end
  echo "start_us = $&start_us"
end

let iref_ua   = iref_final * 1e6
let iref_p_ua = irefp_final * 1e6
let idd_ua    = -idd_final * 1e6
echo "vcm_v = $&vcm_final"
echo "iref_ua = $&iref_ua"
echo "iref_p_ua = $&iref_p_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

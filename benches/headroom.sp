Saturation margin and linear range of the gm_cell
* ---------------------------------------------------------------------------
* headroom.sp   Saturation margin and quad linear range of one cell
* ---------------------------------------------------------------------------
* Outputs are held at the common mode by sources, which read the output
* current. The tuning current is the top of the tuning range, where the
* V_B sources drop the most.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlists/gm_cell.spice

.param vcm = 1.55
.param itune = 9u

* Supply and bias
vdd   vdd 0 {vdd}
ibn   vdd vbn 2.5u
xdn   vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
ibp   vbp 0 2.5u
xdp   vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u
it    vtune 0 {itune}
xdt   vtune vtune vdd vdd sg13_hv_pmos w=8u l=1u
vcmc  cmc 0 dc 0.9

* Cell under test
vic   ic 0 {vcm}
vid   id 0 0
eip   inp ic id 0 0.5
ein   inn ic id 0 -0.5
xdut  inp inn outp outn cmc vtune vbn vbp vdd 0 gm_cell
vop   outp 0 {vcm}
von   outn 0 {vcm}

.control
set num_threads=1

* Common-mode control
* The cmfb sets cmc so that the output stage balances; here the bench
* searches it, so that neither output source carries a common current.
let vc = 0.6
let step = 0.2
repeat 12
  alter vcmc dc = vc
  op
  let icm = i(vop) + i(von)
  if icm > 0
    let vc = vc - step
  else
    let vc = vc + step
  end
  let step = step / 2
end
alter vcmc dc = vc

* Saturation margin at rest and at +/-0.2 V
set nmos = ( xm1 xm2 xm3 xm4 xmt xmn1 xmn2 xms1 xms2 xms1f xms2f xmb4 )
set pmos = ( xmbp xmbn xmfp xmfn xmp1 xmp2 xmc1 xmc2 xmb3 )
set margin = 10
foreach level 0 0.2 -0.2
  alter vid dc = $level
  op
  foreach dev $nmos
    set path = "n.xdut.$dev"
    let slack = abs(@{$path}.nsg13_hv_nmos[vds]) - @{$path}.nsg13_hv_nmos[vdss]
    if slack < $margin
      set margin = "$&slack"
    end
  end
  foreach dev $pmos
    set path = "n.xdut.$dev"
    let slack = abs(@{$path}.nsg13_hv_pmos[vds]) - abs(@{$path}.nsg13_hv_pmos[vdss])
    if slack < $margin
      set margin = "$&slack"
    end
  end
end
echo "sat_margin_v = $margin"

* Quad linear range
* The smallest input at which the output current leaves 1 % of the line
* through the origin with the small-signal slope, taken on both sides.
dc vid -0.5 0.5 0.0025
let idiff = i(vop) - i(von)
let ip = 0
let in = 0
meas dc ip find idiff at=0.0025
meas dc in find idiff at=-0.0025
let g0 = (ip - in) / 0.005
let excess = abs(idiff - g0 * v(id)) - 0.01 * abs(g0 * v(id))
let upper = -1
let lower = 1
meas dc upper when excess=0 rise=1 from=0.01 to=0.5
meas dc lower when excess=0 fall=last from=-0.5 to=-0.01
if upper <= 0 or lower >= 0
  echo "headroom.sp: linear range not found"
  quit 1
end
let range = min(upper, -lower)
let g_us = 1e6 * g0
echo "g_us = $&g_us"
echo "lin_range_v = $&range"
.endc
.end

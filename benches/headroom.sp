Saturation margin and linear range of the gm_cell at its locked transconductance
* ---------------------------------------------------------------------------
* headroom.sp   Saturation margin and quad linear range of one cell
* ---------------------------------------------------------------------------
* vcm, vbn and vbp come from the bias block as generated. The tuning current
* is searched so that the cell carries the transconductance that the loop
* locks to at this corner, 20 uS scaled by the cap_cmim corner.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlists/gm_cell.spice
.include build/netlists/bias.spice

.param g_typ = 20u

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vpd   pd_src 0      0
rpd   pd_src pd     1k
xbias pd pd_b ready vcm vbn vbp vdd 0 bias

* Tuning current into a copy of the tuning mirror master
it    vtune  0      12u
xdt   vtune  vtune  vdd    vdd    sg13_hv_pmos w=16u l=2u m=2
vcmc  cmc    0      dc 0.8

* ---------------------------------------------------------------------------
* Cell under test
* ---------------------------------------------------------------------------
* Inputs and outputs sit at vcm plus half of vid and vod. The output
* sources read the output current, and a buffer keeps it off the vcm node.
ecm   cm     0      vcm    0      1
vid   id     0      0
vod   od     0      0
eip   inp    cm     id     0      0.5
ein   inn    cm     id     0      -0.5
eop   outpx  cm     od     0      0.5
eon   outnx  cm     od     0      -0.5
xdut  inp inn outp outn cmc vtune vbn vbp vdd 0 gm_cell
vop   outp   outpx  0
von   outn   outnx  0

* ---------------------------------------------------------------------------
* Capacitor corner
* ---------------------------------------------------------------------------
* 30 um by 30 um of cap_cmim is 1.3548 pF at the typical corner.
vcap  cap    0      dc 0 ac 1
xcap  cap    0      cap_cmim w=30u l=30u

.control
set num_threads=1

* Capacitor corner and target transconductance
ac lin 1 1meg 1meg
let g_target = 20e-6 * mag(i(vcap)) / (2 * pi * 1e6) / 1.3548e-12
set target = "$&g_target"

* Generated vcm
op
let vcm_v = v(vcm)
set vcm_gen = "$&vcm_v"
if (vcm_v lt 1) or (vcm_v gt 2)
  echo "headroom: bias did not start, vcm = $vcm_gen"
  quit 1
end

* Common-mode control
* The cmfb sets cmc so that the output stage balances; here it is searched
* so that the output sources carry no common current. A positive sum is
* current leaving the cell, which needs more pull-down. Loop state is kept
* in variables, because every op opens a new plot.
set vc = 0.8
set step = 0.4
repeat 14
  alter vcmc dc = $vc
  op
  let icm = i(vop) + i(von)
  if icm > 0
    let next = $vc + $step
  else
    let next = $vc - $step
  end
  set vc = "$&next"
  let half = $step / 2
  set step = "$&half"
end
alter vcmc dc = $vc

* Tuning current for the target
* Bisection on the tuning current, with G from the output current at
* +/-10 mV of vid.
set low = 2e-6
set high = 40e-6
repeat 16
  let itry = sqrt($low * $high)
  set trial = "$&itry"
  alter it dc = $trial
  alter vid dc = 0.01
  op
  let ip = i(vop) - i(von)
  set ipos = "$&ip"
  alter vid dc = -0.01
  op
  let g = ($ipos - i(vop) + i(von)) / 0.02
  if abs(g) lt $target
    set low = $trial
  else
    set high = $trial
  end
end
let itune = sqrt($low * $high)
alter it dc = itune
alter vid dc = 0
set itune_ua = "$&itune"

* The output stage balance moves with the tuning current, so cmc is
* searched once more.
set step = 0.1
repeat 10
  alter vcmc dc = $vc
  op
  let icm = i(vop) + i(von)
  if icm > 0
    let next = $vc + $step
  else
    let next = $vc - $step
  end
  set vc = "$&next"
  let half = $step / 2
  set step = "$&half"
end
alter vcmc dc = $vc

* Saturation margin
* Every input and output level of +/-0.2 V differential, in each
* combination. The operating point of every device goes to show_op.txt,
* and the post script takes the smallest margin, because the names of an
* extracted cell's devices are not those of its schematic.
shell rm -f show_op.txt
foreach level 0 0.2 -0.2
  alter vid dc = $level
  foreach outlevel 0 0.2 -0.2
    alter vod dc = $outlevel
    op
    echo "point vid $level vod $outlevel" >> show_op.txt
    show all : vds vdss ids l w >> show_op.txt
  end
end
alter vod dc = 0
let itune_ua = 1e6 * $itune_ua
echo "itune_ua = $&itune_ua"
echo "vcm_v = $vcm_gen"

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
  echo "headroom: linear range not found"
  quit 1
end
let range = min(upper, -lower)
let g_us = 1e6 * g0
echo "g_us = $&g_us"
echo "lin_range_v = $&range"
.endc
.end

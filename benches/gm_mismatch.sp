Transconductance spread of gm_cell at 2 MHz under random mismatch
* ---------------------------------------------------------------------------
* gm_mismatch.sp   Transconductance spread of gm_cell under mismatch
* ---------------------------------------------------------------------------
* Every cell draws its own mismatch, while the bias and tuning diodes are
* common, so the spread across the cells is the master-to-slave tracking
* error of G. The spread means something only in a mismatch sample, where
* signoff gives the models their mismatch sections.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlists/gm_cell.spice

.param vcm   = 1.475
.param itune = 12u

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
* Bias units as the bias block makes them, and the tuning current into a
* copy of the tuning mirror master, at the lock of the typical corner.
vdd   vdd   0     {vdd}
ibn   vdd   vbn   2.5u
xdn   vbn   vbn   0     0     sg13_hv_nmos w=2u l=4u
ibp   vbp   0     2.5u
xdp   vbp   vbp   vdd   vdd   sg13_hv_pmos w=8u l=2u
it    vtune 0     {itune}
xdt   vtune vtune vdd   vdd   sg13_hv_pmos w=16u l=2u m=2
vcmc  cmc   0     dc 0.8

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
vic   ic    0     {vcm}
vid   id    0     dc 0 ac 1
eip   inp   ic    id    0     0.5
ein   inn   ic    id    0     -0.5

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
* Each output is held at vcm by a source that reads its current.
.subckt probe inp inn cmc vtune vbn vbp vdd
xcell inp   inn   outp  outn  cmc   vtune vbn   vbp   vdd   0     gm_cell
vop   outp  0     {vcm}
von   outn  0     {vcm}
.ends probe

xc1   inp inn cmc vtune vbn vbp vdd probe
xc2   inp inn cmc vtune vbn vbp vdd probe
xc3   inp inn cmc vtune vbn vbp vdd probe
xc4   inp inn cmc vtune vbn vbp vdd probe
xc5   inp inn cmc vtune vbn vbp vdd probe
xc6   inp inn cmc vtune vbn vbp vdd probe
xc7   inp inn cmc vtune vbn vbp vdd probe
xc8   inp inn cmc vtune vbn vbp vdd probe
xc9   inp inn cmc vtune vbn vbp vdd probe
xc10  inp inn cmc vtune vbn vbp vdd probe
xc11  inp inn cmc vtune vbn vbp vdd probe
xc12  inp inn cmc vtune vbn vbp vdd probe
xc13  inp inn cmc vtune vbn vbp vdd probe
xc14  inp inn cmc vtune vbn vbp vdd probe
xc15  inp inn cmc vtune vbn vbp vdd probe
xc16  inp inn cmc vtune vbn vbp vdd probe
xc17  inp inn cmc vtune vbn vbp vdd probe
xc18  inp inn cmc vtune vbn vbp vdd probe
xc19  inp inn cmc vtune vbn vbp vdd probe
xc20  inp inn cmc vtune vbn vbp vdd probe
xc21  inp inn cmc vtune vbn vbp vdd probe
xc22  inp inn cmc vtune vbn vbp vdd probe
xc23  inp inn cmc vtune vbn vbp vdd probe
xc24  inp inn cmc vtune vbn vbp vdd probe
xc25  inp inn cmc vtune vbn vbp vdd probe
xc26  inp inn cmc vtune vbn vbp vdd probe
xc27  inp inn cmc vtune vbn vbp vdd probe
xc28  inp inn cmc vtune vbn vbp vdd probe
xc29  inp inn cmc vtune vbn vbp vdd probe
xc30  inp inn cmc vtune vbn vbp vdd probe
xc31  inp inn cmc vtune vbn vbp vdd probe
xc32  inp inn cmc vtune vbn vbp vdd probe
xc33  inp inn cmc vtune vbn vbp vdd probe
xc34  inp inn cmc vtune vbn vbp vdd probe
xc35  inp inn cmc vtune vbn vbp vdd probe
xc36  inp inn cmc vtune vbn vbp vdd probe
xc37  inp inn cmc vtune vbn vbp vdd probe
xc38  inp inn cmc vtune vbn vbp vdd probe
xc39  inp inn cmc vtune vbn vbp vdd probe
xc40  inp inn cmc vtune vbn vbp vdd probe
xc41  inp inn cmc vtune vbn vbp vdd probe
xc42  inp inn cmc vtune vbn vbp vdd probe
xc43  inp inn cmc vtune vbn vbp vdd probe
xc44  inp inn cmc vtune vbn vbp vdd probe
xc45  inp inn cmc vtune vbn vbp vdd probe
xc46  inp inn cmc vtune vbn vbp vdd probe
xc47  inp inn cmc vtune vbn vbp vdd probe
xc48  inp inn cmc vtune vbn vbp vdd probe
xc49  inp inn cmc vtune vbn vbp vdd probe
xc50  inp inn cmc vtune vbn vbp vdd probe
xc51  inp inn cmc vtune vbn vbp vdd probe
xc52  inp inn cmc vtune vbn vbp vdd probe
xc53  inp inn cmc vtune vbn vbp vdd probe
xc54  inp inn cmc vtune vbn vbp vdd probe
xc55  inp inn cmc vtune vbn vbp vdd probe
xc56  inp inn cmc vtune vbn vbp vdd probe
xc57  inp inn cmc vtune vbn vbp vdd probe
xc58  inp inn cmc vtune vbn vbp vdd probe
xc59  inp inn cmc vtune vbn vbp vdd probe
xc60  inp inn cmc vtune vbn vbp vdd probe
xc61  inp inn cmc vtune vbn vbp vdd probe
xc62  inp inn cmc vtune vbn vbp vdd probe
xc63  inp inn cmc vtune vbn vbp vdd probe
xc64  inp inn cmc vtune vbn vbp vdd probe

.control
set num_threads=1
set cells = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 )

* Common-mode control
* One cmc for all cells, searched so that the output currents sum to zero.
* Loop state is kept in variables, because every op opens a new plot.
set vc = 0.8
set step = 0.4
repeat 10
  alter vcmc dc = $vc
  op
  let icm = 0
  foreach k $cells
    let icm = icm + i(v.xc{$k}.vop) + i(v.xc{$k}.von)
  end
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
op
let idd_ua = -1e6 * i(vdd) / 64
echo "idd_ua = $&idd_ua"

* Transconductance of each cell at 2 MHz
ac lin 1 2meg 2meg
let g = vector(64)
let phase = vector(64)
let n = 0
foreach k $cells
  let idiff = i(v.xc{$k}.vop) - i(v.xc{$k}.von)
  let g[n] = mag(idiff)
  let phase[n] = 180 / pi * cph(idiff)
  let n = n + 1
end
let g_mean = mean(g)
let g_sigma = sqrt(mean((g - g_mean) * (g - g_mean)) * 64 / 63)
let g_mean_us = 1e6 * g_mean
let g_sigma_pct = 100 * g_sigma / g_mean
let phase_deg = mean(phase)
if g_sigma_pct lt 1e-6
  echo "gm_mismatch: the models carry no mismatch"
end
echo "g_mean_us = $&g_mean_us"
echo "g_sigma_pct = $&g_sigma_pct"
echo "phase_deg = $&phase_deg"
.endc
.end

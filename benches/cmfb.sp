Common-mode loop phase margin of every integrating node
* ---------------------------------------------------------------------------
* cmfb.sp   CM loop margin of the five nodes, and CMFB loading
* ---------------------------------------------------------------------------
* Each node is built as in the slave and the master, with its own cells,
* capacitors and 200 fF output load on node 3. The cmfb output of each node
* reaches its cells' cmc through a 1 GH choke, which closes the loop for the
* operating point and opens it in the ac run. The test signal enters the
* cells' side through 1 F, and the cmfb output is loaded by a replica of
* those cmc gates, so the loop gain is -v(cmfb side)/v(cell side).

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlists/gm_cell.spice
.include build/netlists/cmfb.spice
.include build/netlists/cap_array.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
* Ideal bias currents into the macro's own diode units
vdd   vdd 0 {vdd}
ibn   vdd vbn 2.5u
xdn   vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
ibp   vbp 0 2.5u
xdp   vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u
itune vtune 0 6u
xdt   vtune vtune vdd vdd sg13_hv_pmos w=16u l=2u
vcm   vcm 0 1.45
vip   inp 0 1.45
vin   inn 0 1.45

* ---------------------------------------------------------------------------
* Slave nodes
* ---------------------------------------------------------------------------
xin1  inp inn n1p n1n c1 vtune vbn vbp vdd 0 gm_cell
xin2  inp inn n1p n1n c1 vtune vbn vbp vdd 0 gm_cell
xrs   n1p n1n n1n n1p c1 vtune vbn vbp vdd 0 gm_cell
xl21  n2p n2n n1n n1p c1 vtune vbn vbp vdd 0 gm_cell
xl12  n1p n1n n2p n2n c2 vtune vbn vbp vdd 0 gm_cell
xl32  n3p n3n n2n n2p c2 vtune vbn vbp vdd 0 gm_cell
xl23  n2p n2n n3p n3n c3 vtune vbn vbp vdd 0 gm_cell
xrl   n3p n3n n3n n3p c3 vtune vbn vbp vdd 0 gm_cell
xcm1  n1p n1n vcm o1 vdd vbn vbp vdd 0 cmfb
xcm2  n2p n2n vcm o2 vdd vbn vbp vdd 0 cmfb
xcm3  n3p n3n vcm o3 vdd vbn vbp vdd 0 cmfb
xcap  n1p n1n n2p n2n n3p n3n ap an bp bn 0 cap_array
cl3p  n3p 0 200f
cl3n  n3n 0 200f

* ---------------------------------------------------------------------------
* Master nodes
* ---------------------------------------------------------------------------
xmin  inp inn ap an c4 vtune vbn vbp vdd 0 gm_cell
xmdp  ap an an ap c4 vtune vbn vbp vdd 0 gm_cell
xmfb  bp bn an ap c4 vtune vbn vbp vdd 0 gm_cell
xmlp  ap an bp bn c5 vtune vbn vbp vdd 0 gm_cell
xcm4  ap an vcm o4 vdd vbn vbp vdd 0 cmfb
xcm5  bp bn vcm o5 vdd vbn vbp vdd 0 cmfb

* ---------------------------------------------------------------------------
* Loop breaks
* ---------------------------------------------------------------------------
* Replica loads: two cmc gates for every cell on the node
l1 o1 c1 1g
l2 o2 c2 1g
l3 o3 c3 1g
l4 o4 c4 1g
l5 o5 c5 1g
ct1 c1 t1 1
ct2 c2 t2 1
ct3 c3 t3 1
ct4 c4 t4 1
ct5 c5 t5 1
vt1 t1 0 dc 0 ac 0
vt2 t2 0 dc 0 ac 0
vt3 t3 0 dc 0 ac 0
vt4 t4 0 dc 0 ac 0
vt5 t5 0 dc 0 ac 0
xr1 sr1 o1 0 0 sg13_hv_nmos w=2u l=4u m=8
xr2 sr2 o2 0 0 sg13_hv_nmos w=2u l=4u m=4
xr3 sr3 o3 0 0 sg13_hv_nmos w=2u l=4u m=4
xr4 sr4 o4 0 0 sg13_hv_nmos w=2u l=4u m=6
xr5 sr5 o5 0 0 sg13_hv_nmos w=2u l=4u m=2
vr1 sr1 0 0.6
vr2 sr2 0 0.6
vr3 sr3 0 0.6
vr4 sr4 0 0.6
vr5 sr5 0 0.6

* ---------------------------------------------------------------------------
* CMFB loading of a node
* ---------------------------------------------------------------------------
* A lone cmfb driven differentially at 2 MHz around the common mode of node 1
xcml  lp ln vcm ol vdd vbn vbp vdd 0 cmfb
xdl   ol ol 0 0 sg13_hv_nmos w=2u l=4u m=8
vlp   lp 0 dc 1.45 ac 0.5
vln   ln 0 dc 1.45 ac -0.5

.control
set num_threads=1
op
set pm_min = 1000
foreach nn 1 2 3 4 5
  alter vt1 acmag = 0
  alter vt2 acmag = 0
  alter vt3 acmag = 0
  alter vt4 acmag = 0
  alter vt5 acmag = 0
  alter vt$nn acmag = 1
  ac dec 50 10k 2g

  * A failed measure keeps its old value, so each starts from an impossible one.
  let loop = -v(o$nn)/v(c$nn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let fc = -1
  let ph = 1000
  meas ac fc when loop_db=0 fall=1
  meas ac ph find loop_deg at=fc
  if fc <= 0 or ph > 360
    echo "cmfb.sp: no unity-gain crossing on node $nn"
    quit 1
  end
  let pm = 180 + ph
  echo "pm_node$nn = $&pm"
  echo "fc_node$nn = $&fc"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end
echo "pm_deg = $pm_min"

* Per-side conductance that a cmfb adds to its node at 2 MHz
ac lin 1 2meg 2meg
let gload = 1e6 * real(i(vln) - i(vlp))
echo "gload_us = $&gload"
.endc
.end

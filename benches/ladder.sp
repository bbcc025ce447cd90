Stopband attenuation of the slave ladder tuned to -3.0 dB at 2 MHz
* ---------------------------------------------------------------------------
* ladder.sp   Slave alone, tuned by search, dense stopband
* ---------------------------------------------------------------------------
* The tuning current is searched so that the slave gain at 2 MHz is
* -3.0 dB relative to 200 kHz, then the least attenuation from 7 to 40 MHz
* is read on a dense grid. A second search finds the tuning current at which
* the master's LP output is in quadrature with its input at 2 MHz, and the
* slave gain there is printed as a tracking diagnostic.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlists/gm_cell.spice
.include build/netlists/cmfb.spice
.include spice/slave.sp
.include spice/master.sp

.param vcm = 1.45

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
* Bias currents into the macro's own diode units, as bias and tune_vi give
vdd   vdd 0 {vdd}
ibn   vdd vbn 2.5u
xdn   vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
ibp   vbp 0 2.5u
xdp   vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u
itune vtune 0 6u
xdt   vtune vtune vdd vdd sg13_hv_pmos w=16u l=2u
vcm   vcm 0 {vcm}

* ---------------------------------------------------------------------------
* Slave and master
* ---------------------------------------------------------------------------
* Both inputs are driven through 1 kohm, as in the macro benches.
vsp   sp 0 dc {vcm} ac 0.5
vsn   sn 0 dc {vcm} ac -0.5
rsp   sp inp 1k
rsn   sn inn 1k
xslave inp inn outp outn n1p n1n n2p n2n vcm vtune vdd vbn vbp vdd 0 slave
clp   outp 0 200f
cln   outn 0 200f

vrp   rp 0 dc {vcm} ac 0.5
vrn   rn 0 dc {vcm} ac -0.5
rrp   rp refp 1k
rrn   rn refn 1k
xmaster refp refn lpp lpn ap an vcm vtune vdd vbn vbp vdd 0 master
xcap  n1p n1n n2p n2n outp outn ap an lpp lpn 0 cap_array

.control
set num_threads=1

* Tuning search for -3.0 dB
* Gain at 2 MHz rises with the tuning current. Bisection on a log scale,
* kept in shell variables because every ac run opens a new plot.
set lo = 3e-6
set hi = 24e-6
repeat 10
  let it = sqrt($lo * $hi)
  alter itune dc = it
  ac lin 10 200k 2meg
  let resp = db(v(outp) - v(outn))
  let rel = resp[9] - resp[0]
  if rel > -3.0
    set hi = "$&it"
  else
    set lo = "$&it"
  end
end
let it = sqrt($lo * $hi)
set it_slave = "$&it"
alter itune dc = it
ac lin 10 200k 2meg
let resp = db(v(outp) - v(outn))
let rel = resp[9] - resp[0]
if abs(rel + 3.0) > 0.05
  echo "ladder.sp: tuning search ended at $&rel dB, not -3.0 dB"
  quit 1
end
let ref = resp[0]
set ref_db = "$&ref"
let it_ua = it * 1e6
echo "itune_slave_ua = $&it_ua"

* Dense stopband
ac lin 3301 7meg 40meg
let stop = db(v(outp) - v(outn)) - $ref_db
let atten = -vecmax(stop)
if atten < 0 or atten > 200
  echo "ladder.sp: no stopband reading"
  quit 1
end
echo "atten_db = $&atten"

* Master quadrature search
* The LP output lags more as the tuning current falls. The search stays
* within 30 % of the slave's tuning current, because far from lock the
* operating point of the cold master takes minutes to converge.
let lo_master = $it_slave / 1.3
let hi_master = $it_slave * 1.3
set lo = "$&lo_master"
set hi = "$&hi_master"
repeat 7
  let it = sqrt($lo * $hi)
  alter itune dc = it
  ac lin 1 2meg 2meg
  let lag = 180 / pi * ph((v(lpp) - v(lpn)) / (v(refp) - v(refn)))
  if lag < -90
    set lo = "$&it"
  else
    set hi = "$&it"
  end
end
let it = sqrt($lo * $hi)
alter itune dc = it
ac lin 10 200k 2meg
let resp = db(v(outp) - v(outn))
let tracked = resp[9] - resp[0]
let it_ua = it * 1e6
echo "itune_master_ua = $&it_ua"
echo "gain_2m_tracked_db = $&tracked"
.endc
.end

Thermal noise of an rppd resistor and an ideal resistor, each with a capacitor
* ---------------------------------------------------------------------------
* noise_rc.sp   Known-answer deck for the .noise set-up
* ---------------------------------------------------------------------------
.lib cornerRES.lib res_typ
.temp 27

* KLU gives no .noise, so the sparse solver is named.
.option sparse

* ---------------------------------------------------------------------------
* RC sections
* ---------------------------------------------------------------------------
vin   in 0 dc 0 ac 1
xr1   in out1 0 rppd w=0.5e-6 l=20e-6 b=0 m=1
c1    out1 0 10p
r2    in out2 10k
c2    out2 0 15.9155p

* Resistance of the same rppd from a 1 V bias
vbias bias 0 dc 1
xr3   bias 0 0 rppd w=0.5e-6 l=20e-6 b=0 m=1

.control
op
let rppd_ohm = -1 / i(vbias)
echo "rppd_ohm = $&rppd_ohm"

noise v(out1) vin dec 50 10k 3meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_rppd.txt onoise_spectrum

setplot dc1
noise v(out2) vin dec 50 10k 3meg
setplot noise3
wrdata noise_ideal.txt onoise_spectrum
.endc
.end

* ---------------------------------------------------------------
* tone.sp   Sine through an RC, written as a bench writes it
* ---------------------------------------------------------------
* The step of 1/96 us makes wrdata round the printed times.
vsrc in 0 sin(0.5 0.1 1meg 0 0 30)
r1   in out 1k
c1   out 0 10p

.tran 10.416666666666667n 4u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vin = v(in)
let vout = v(out)
linearize vin vout
wrdata tone.txt vin vout
.endc
.end

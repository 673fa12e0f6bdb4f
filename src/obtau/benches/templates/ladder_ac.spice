* obtau block 3 ideal ladder AC bench ($form form): the all-pass and the lowpass-with-zeros outputs
* generated from src/obtau/benches/templates/ladder_ac.spice -- do not edit
.include $dut

* a balun: the differential input, common mode at 0 (ideal elements only)
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
xdut inp inn app apn lpp lpn $dut_name

.control
set wr_singlescale
set wr_vecnames=false
option numdgt=12
ac lin $points $fstart $fstop
let vap = v(app) - v(apn)
let vlp = v(lpp) - v(lpn)
wrdata ap.dat vap
wrdata lp.dat vlp
echo done > done
.endc
.end

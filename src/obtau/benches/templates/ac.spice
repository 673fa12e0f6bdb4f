* obtau AC bench ($form form): group delay, linearity, ripple, band edge
* generated from src/obtau/benches/templates/ac.spice -- do not edit
$models
.include $dut

* ideal bench sources: supply, enable, common mode and a balun
vdd vdd 0 $vdd
vss vss 0 0
ven en 0 $vdd
* the input common mode follows the block's vcm pin (ideal buffer in the bench)
ecm cm 0 vcmo 0 1
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
$trim_sources
xdut inp inn outp outn vdd vss en vcmo $trim_pins $dut_name
$options
$nodeset
.temp $temp

.control
set wr_singlescale
set wr_vecnames=false
option numdgt=12
* the operating point the sweep linearises about, written for the reader's plausibility check
op
print all > op.txt
ac lin $points $fstart $fstop
let vout = v(outp) - v(outn)
wrdata ac.dat vout
echo done > done
.endc
.end
